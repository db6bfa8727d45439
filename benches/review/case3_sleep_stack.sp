Review case 3, sleep of footed cells with every data input low
* Drawn buffer sizes and junctions from cells.spice, ss at 100 C, 1.6 V.
* The stacks stand in for lbd_and2_1 and lbd_and3_1 with the footed
* buffer's device sizes. The first set of cells has no junction areas and
* the second has the drawn ones.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include cells.spice
* The default abstol of 1 pA and chgtol of 10 fC are the size of the
* leakage currents and node charges here, so both are set far below them.
.option gmin=1e-15 abstol=1e-16 chgtol=1e-19 reltol=1e-4
.temp 100

.param vdd=1.6
.csparam vdd={vdd}
.param ramp={0.1n/0.6}

* Supplies, clock and sleep: precharge, evaluate from 1 ns, sleep from 2 ns
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
vsleep sleep 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
vsleep_b sleep_b 0 pwl(0 {vdd} 2n {vdd} {2n+ramp} 0)

* Cells asleep with all data low
xfbuf clk vgnd sleep sleep_b vgnd vgnd vpwr vpwr x_fbuf lbd_fbuf_1 junctions=0
xand2 clk vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr x_and2 stack2_footed junctions=0
xand3 clk vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr x_and3 stack3_footed junctions=0
xfbuf_j clk vgnd sleep sleep_b vgnd vgnd vpwr vpwr x_fbuf_j lbd_fbuf_1
xand2_j clk vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr x_and2_j stack2_footed
xand3_j clk vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr x_and3_j stack3_footed
c1 x_fbuf 0 5f
c2 x_and2 0 5f
c3 x_and3 0 5f
c4 x_fbuf_j 0 5f
c5 x_and2_j 0 5f
c6 x_and3_j 0 5f

* Pull-downs with the node held at the end state, 10% of VDD. The devices
* here repeat the sizes, fingers and drawn junctions of lbd_fbuf_1 in
* cells.spice and must follow them.
.param node_end={0.1*vdd}
.param node_start={0.9*vdd}
vdown1 d1 0 {node_end}
XD1A d1 0 f1 0 sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad=0.09735 as=0.1259 pd=0.92 ps=1.213
XD1F f1 vpwr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 m=4 ad=0.1164 as=0.08085 pd=1.21 ps=0.82
vdown2 d2 0 {node_end}
XD2A d2 0 m2 0 sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad=0.09735 as=0.1259 pd=0.92 ps=1.213
XD2B m2 0 f2 0 sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad=0.09735 as=0.1259 pd=0.92 ps=1.213
XD2F f2 vpwr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 m=4 ad=0.1164 as=0.08085 pd=1.21 ps=0.82
vdown3 d3 0 {node_end}
XD3A d3 0 m3a 0 sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad=0.09735 as=0.1259 pd=0.92 ps=1.213
XD3B m3a 0 m3b 0 sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad=0.09735 as=0.1259 pd=0.92 ps=1.213
XD3C m3b 0 f3 0 sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad=0.09735 as=0.1259 pd=0.92 ps=1.213
XD3F f3 vpwr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 m=4 ad=0.1164 as=0.08085 pd=1.21 ps=0.82

* Pull-ups at the end state: precharge off, keeper off under a high X
vup_end u1 0 {node_end}
XU1P u1 vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=3 ad=0.1218 as=0.1624 pd=1.13 ps=1.507
XU1S k1 vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XU1K u1 vpwr k1 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.1218 as=0.1218 pd=1.13 ps=1.13

* Pull-ups and stack of two at the start: node at 90% of VDD, keeper on
vup_start u2 0 {node_start}
XU2P u2 vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=3 ad=0.1218 as=0.1624 pd=1.13 ps=1.507
XU2S k2 vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XU2K u2 0 k2 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
vdown2s d2s 0 {node_start}
XD2SA d2s 0 m2s 0 sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad=0.09735 as=0.1259 pd=0.92 ps=1.213
XD2SB m2s 0 f2s 0 sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad=0.09735 as=0.1259 pd=0.92 ps=1.213
XD2SF f2s vpwr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 m=4 ad=0.1164 as=0.08085 pd=1.21 ps=0.82

* Precharge device at the end state with source and bulk supplied apart
vsplit_source ps 0 {vdd}
vsplit_bulk pb 0 {vdd}
vsplit_drain pd 0 {node_end}
XSPLIT pd vpwr ps pb sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=3 ad=0.1218 as=0.1624 pd=1.13 ps=1.507

* Rows of the off-current table at 1.8 V, for comparison, at the table's sizes
v18 s18 0 1.8
vtable_stack t1 0 1.8
XT1A t1 0 t1m 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XT1B t1m 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
vtable_pre t2 0 1.8
XT2 0 t2 t2 t2 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25

.control
set num_threads=1
set rndseed=1

* Take the leakage currents at the held nodes
op
let down_fbuf = -1e12 * i(vdown1)
let down_and2 = -1e12 * i(vdown2)
let down_and3 = -1e12 * i(vdown3)
let up_end = 1e12 * i(vup_end)
let up_start = 1e12 * i(vup_start)
let down_and2_start = -1e12 * i(vdown2s)
let split_channel = -1e12 * i(vsplit_source)
let split_bulk = -1e12 * i(vsplit_bulk)
let table_stack = -1e12 * i(vtable_stack)
let table_pre = -1e12 * i(vtable_pre)
echo "leak_down_fbuf_pa = $&down_fbuf"
echo "leak_down_and2_pa = $&down_and2"
echo "leak_down_and3_pa = $&down_and3"
echo "leak_up_end_pa = $&up_end"
echo "leak_down_and2_start_pa = $&down_and2_start"
echo "leak_up_start_pa = $&up_start"
echo "leak_pre_channel_pa = $&split_channel"
echo "leak_pre_bulk_pa = $&split_bulk"
echo "table_stack_1v8_pa = $&table_stack"
echo "table_pre_1v8_pa = $&table_pre"
let ratio_fbuf = down_fbuf / up_end
let ratio_and2 = down_and2 / up_end
let ratio_and3 = down_and3 / up_end
let ratio_and2_start = down_and2_start / up_start
echo "ratio_fbuf = $&ratio_fbuf"
echo "ratio_and2 = $&ratio_and2"
echo "ratio_and3 = $&ratio_and3"
echo "ratio_and2_start = $&ratio_and2_start"

* Sleep for 20 ms, then read every node and when it passed 10% of VDD.
* The second pass repeats the run with gear integration as a check.
let tenth = 0.1 * vdd
set tenth = "$&tenth"
foreach pass 1 2
  if $pass = 1
    option method=trap
  else
    option method=gear
  end
  tran 100p 20m 0 20u
  meas tran dyn_fbuf find v(xfbuf.dyn) at=20m
  meas tran dyn_and2 find v(xand2.dyn) at=20m
  meas tran dyn_and3 find v(xand3.dyn) at=20m
  meas tran dyn_fbuf_j find v(xfbuf_j.dyn) at=20m
  meas tran dyn_and2_j find v(xand2_j.dyn) at=20m
  meas tran dyn_and3_j find v(xand3_j.dyn) at=20m
  meas tran x_fbuf find v(x_fbuf) at=20m
  meas tran x_and2 find v(x_and2) at=20m
  meas tran x_and3 find v(x_and3) at=20m
  meas tran x_fbuf_j find v(x_fbuf_j) at=20m
  meas tran x_and2_j find v(x_and2_j) at=20m
  meas tran x_and3_j find v(x_and3_j) at=20m
  meas tran settle_fbuf when v(xfbuf.dyn)=$tenth fall=1
  meas tran settle_and2 when v(xand2.dyn)=$tenth fall=1
  meas tran settle_and3 when v(xand3.dyn)=$tenth fall=1
  meas tran settle_fbuf_j when v(xfbuf_j.dyn)=$tenth fall=1
  meas tran settle_and2_j when v(xand2_j.dyn)=$tenth fall=1
  meas tran settle_and3_j when v(xand3_j.dyn)=$tenth fall=1
  foreach cell fbuf and2 and3 fbuf_j and2_j and3_j
    let dyn_pct = 100 * dyn_$cell / vdd
    let x_pct = 100 * x_$cell / vdd
    let settle_us = 1e6 * settle_$cell
    if $pass = 1
      echo "dyn_sleep_pct_$cell = $&dyn_pct"
      echo "x_sleep_pct_$cell = $&x_pct"
      echo "settle_us_$cell = $&settle_us"
    else
      echo "settle_us_gear_$cell = $&settle_us"
    end
  end
end
.endc
.end
