Footing of the black cell on the carry tree's critical path
* Run from a scratch folder whose .spiceinit holds set ngbehavior=hsa, with ROOT the project's root:
*   sed 's/^M/XM/' $ROOT/cells/lbd_fbuf_1/lbd_fbuf_1.cdl > lbd_fbuf_1.spice
*   ngspice -b $ROOT/benches/footing/chain.sp
* The entry buffer is the committed schematic. The AND2 and both black cells are written here.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lbd_fbuf_1.spice
.option gmin=1e-15
.temp 25

.param vdd=1.8
.csparam vdd={vdd}

* ramps of 0.1 ns from 20% to 80%; CLK rises at 1 ns, falls at 4 ns and rises again after the low phase
.param ramp={0.1n/0.6}
.param rise=1n
.param fall=4n
.param low=3n
.param rise2={fall+low}
.csparam ramp={ramp}
.csparam fall={fall}
.csparam rise={rise}

* wire on every net between cells, and on the dynamic node and output inside a cell
.param wire=3f cdyn=2f cout=1.5f

* footless black cell: G stack fingers, P stack fingers, precharge, keeper, output stage
.param ngh=2 ngs=3 nps=3 npre=3 lkeep=0.35 nup=3 wup=0.66 ndn=2 wdn=0.6

* footed black cell: as above, with one foot shared by both halves
.param fngh=3 fngs=4 fnps=4 fnft=6 fnpre=3 flkeep=0.35 fnup=3 fwup=0.66 fndn=2 fwdn=0.6

* lvt finger width and junctions per finger: inner strips of 0.33 um (lvt) and 0.29 um (others),
* halved between the two fingers that share them, PD counting the gate edge
.param wn=0.59 wp=0.84
.func al(w) {0.165*w}
.func pl(w) {0.33+w}
.func ao(w) {0.145*w}
.func po(w) {0.29+w}

* Provisional footed AND2 (A & B & CLK): the entry buffer's stack with a second evaluate device
.subckt and2f CLK A B SLEEP SLEEP_B VGND VNB VPB VPWR X
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=3 ad=0.1218 as=0.1624 pd=1.13 ps=1.507
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMEVALA dyn A mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad=0.09735 as=0.1259 pd=0.92 ps=1.213
XMEVALB mid B foot VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad=0.09735 as=0.1259 pd=0.92 ps=1.213
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 m=4 ad=0.1164 as=0.08085 pd=1.21 ps=0.82
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 m=4 ad=0.1089 as=0.1568 pd=0.99 ps=1.465
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.0693 as=0.08453 pd=0.75 ps=0.9275
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.09975 as=0.0693 pd=1.105 ps=0.75
Cdyn dyn VGND {cdyn}
Cx X VGND {cout}
.ends

* Footless black cell: the late inputs GL and PL sit next to the dynamic nodes, PH next to VGND
.subckt blackless CLK GH PH GL PL SLEEP SLEEP_B VGND VNB VPB VPWR G P
XMPREG dyn_g CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.25 m={npre} ad={ao(wp)} as={ao(wp)} pd={po(wp)} ps={po(wp)}
XMPREP dyn_p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.25 m={npre} ad={ao(wp)} as={ao(wp)} pd={po(wp)} ps={po(wp)}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.25 ad={ao(wp)} as={2*ao(wp)} pd={po(wp)} ps={2*po(wp)}
XMKEEPG dyn_g G ks VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l={lkeep} ad={ao(wp)} as={ao(wp)} pd={po(wp)} ps={po(wp)}
XMKEEPP dyn_p P ks VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l={lkeep} ad={ao(wp)} as={ao(wp)} pd={po(wp)} ps={po(wp)}
XMGH dyn_g GH VGND VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={ngh} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMGL dyn_g GL mid_g VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={ngs} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMPHG mid_g PH VGND VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={ngs} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMPL dyn_p PL mid_p VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={nps} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMPHP mid_p PH VGND VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={nps} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMUPG G dyn_g VPWR VPB sky130_fd_pr__pfet_01v8 w={wup} l=0.15 m={nup} ad={ao(wup)} as={ao(wup)} pd={po(wup)} ps={po(wup)}
XMDNG G dyn_g sn VNB sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 m={ndn} ad={ao(wdn)} as={ao(wdn)} pd={po(wdn)} ps={po(wdn)}
XMUPP P dyn_p VPWR VPB sky130_fd_pr__pfet_01v8 w={wup} l=0.15 m={nup} ad={ao(wup)} as={ao(wup)} pd={po(wup)} ps={po(wup)}
XMDNP P dyn_p sn VNB sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 m={ndn} ad={ao(wdn)} as={ao(wdn)} pd={po(wdn)} ps={po(wdn)}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 m={2*ndn} ad={ao(wdn)} as={ao(wdn)} pd={po(wdn)} ps={po(wdn)}
Cdyng dyn_g VGND {cdyn}
Cdynp dyn_p VGND {cdyn}
Cg G VGND {cout}
Cp P VGND {cout}
.ends

* Footed black cell: both halves discharge through one foot gated by CLK
.subckt blackfoot CLK GH PH GL PL SLEEP SLEEP_B VGND VNB VPB VPWR G P
XMPREG dyn_g CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.25 m={fnpre} ad={ao(wp)} as={ao(wp)} pd={po(wp)} ps={po(wp)}
XMPREP dyn_p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.25 m={fnpre} ad={ao(wp)} as={ao(wp)} pd={po(wp)} ps={po(wp)}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.25 ad={ao(wp)} as={2*ao(wp)} pd={po(wp)} ps={2*po(wp)}
XMKEEPG dyn_g G ks VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l={flkeep} ad={ao(wp)} as={ao(wp)} pd={po(wp)} ps={po(wp)}
XMKEEPP dyn_p P ks VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l={flkeep} ad={ao(wp)} as={ao(wp)} pd={po(wp)} ps={po(wp)}
XMGH dyn_g GH foot VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={fngh} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMGL dyn_g GL mid_g VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={fngs} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMPHG mid_g PH foot VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={fngs} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMPL dyn_p PL mid_p VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={fnps} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMPHP mid_p PH foot VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={fnps} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 m={fnft} ad={al(wn)} as={al(wn)} pd={pl(wn)} ps={pl(wn)}
XMUPG G dyn_g VPWR VPB sky130_fd_pr__pfet_01v8 w={fwup} l=0.15 m={fnup} ad={ao(fwup)} as={ao(fwup)} pd={po(fwup)} ps={po(fwup)}
XMDNG G dyn_g sn VNB sky130_fd_pr__nfet_01v8 w={fwdn} l=0.15 m={fndn} ad={ao(fwdn)} as={ao(fwdn)} pd={po(fwdn)} ps={po(fwdn)}
XMUPP P dyn_p VPWR VPB sky130_fd_pr__pfet_01v8 w={fwup} l=0.15 m={fnup} ad={ao(fwup)} as={ao(fwup)} pd={po(fwup)} ps={po(fwup)}
XMDNP P dyn_p sn VNB sky130_fd_pr__nfet_01v8 w={fwdn} l=0.15 m={fndn} ad={ao(fwdn)} as={ao(fwdn)} pd={po(fwdn)} ps={po(fwdn)}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w={fwdn} l=0.15 m={2*fndn} ad={ao(fwdn)} as={ao(fwdn)} pd={po(fwdn)} ps={po(fwdn)}
Cdyng dyn_g VGND {cdyn}
Cdynp dyn_p VGND {cdyn}
Cg G VGND {cout}
Cp P VGND {cout}
.ends

* Supplies and clock
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}
vclk clk 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0 {rise2} 0 {rise2+ramp} {vdd})

* Entry input high in the first cycle, low from the CLK fall
vin in 0 pwl(0 {vdd} {fall} {vdd} {fall+ramp} 0)

* Footless chain: entry buffer, AND2, five black levels through GL with PH high
xa0 clk in sleep sleep_b vgnd vgnd vpwr vpwr a0 lbd_fbuf_1
xa1 clk a0 vpwr sleep sleep_b vgnd vgnd vpwr vpwr a1 and2f
xa2 clk vgnd vpwr a1 vgnd sleep sleep_b vgnd vgnd vpwr vpwr a2 pa2 blackless
xa3 clk vgnd vpwr a2 vgnd sleep sleep_b vgnd vgnd vpwr vpwr a3 pa3 blackless
xa4 clk vgnd vpwr a3 vgnd sleep sleep_b vgnd vgnd vpwr vpwr a4 pa4 blackless
xa5 clk vgnd vpwr a4 vgnd sleep sleep_b vgnd vgnd vpwr vpwr a5 pa5 blackless
xa6 clk vgnd vpwr a5 vgnd sleep sleep_b vgnd vgnd vpwr vpwr a6 pa6 blackless

* Footless fanout: the entry feeds a P cell's GL and PL, every G feeds one more GH, the last G two
xla0 clk vgnd vgnd a0 a0 sleep sleep_b vgnd vgnd vpwr vpwr la0g la0p blackless
xla1 clk a1 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr la1g la1p blackless
xla2 clk a2 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr la2g la2p blackless
xla3 clk a3 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr la3g la3p blackless
xla4 clk a4 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr la4g la4p blackless
xla5 clk a5 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr la5g la5p blackless
xla6 clk a6 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr la6g la6p blackless
xlb6 clk a6 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr lb6g lb6p blackless
cwa0 a0 0 {wire}
cwa1 a1 0 {wire}
cwa2 a2 0 {wire}
cwa3 a3 0 {wire}
cwa4 a4 0 {wire}
cwa5 a5 0 {wire}
cwa6 a6 0 {wire}

* Footed chain, loaded the same way with footed cells
xb0 clk in sleep sleep_b vgnd vgnd vpwr vpwr b0 lbd_fbuf_1
xb1 clk b0 vpwr sleep sleep_b vgnd vgnd vpwr vpwr b1 and2f
xb2 clk vgnd vpwr b1 vgnd sleep sleep_b vgnd vgnd vpwr vpwr b2 pb2 blackfoot
xb3 clk vgnd vpwr b2 vgnd sleep sleep_b vgnd vgnd vpwr vpwr b3 pb3 blackfoot
xb4 clk vgnd vpwr b3 vgnd sleep sleep_b vgnd vgnd vpwr vpwr b4 pb4 blackfoot
xb5 clk vgnd vpwr b4 vgnd sleep sleep_b vgnd vgnd vpwr vpwr b5 pb5 blackfoot
xb6 clk vgnd vpwr b5 vgnd sleep sleep_b vgnd vgnd vpwr vpwr b6 pb6 blackfoot
xlc0 clk vgnd vgnd b0 b0 sleep sleep_b vgnd vgnd vpwr vpwr lc0g lc0p blackfoot
xlc1 clk b1 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr lc1g lc1p blackfoot
xlc2 clk b2 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr lc2g lc2p blackfoot
xlc3 clk b3 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr lc3g lc3p blackfoot
xlc4 clk b4 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr lc4g lc4p blackfoot
xlc5 clk b5 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr lc5g lc5p blackfoot
xlc6 clk b6 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr lc6g lc6p blackfoot
xld6 clk b6 vgnd vgnd vgnd sleep sleep_b vgnd vgnd vpwr vpwr ld6g ld6p blackfoot
cwb0 b0 0 {wire}
cwb1 b1 0 {wire}
cwb2 b2 0 {wire}
cwb3 b3 0 {wire}
cwb4 b4 0 {wire}
cwb5 b5 0 {wire}
cwb6 b6 0 {wire}

* Lone cells at the reference point (0.1 ns, 5 fF): GL and PL rise at 2 ns with PH high and fall
* with CLK; the footed cell's second copy has its data high from the start and evaluates on CLK
vdata data 0 pwl(0 0 2n 0 {2n+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
xra clk vgnd vpwr data data sleep sleep_b vgnd vgnd vpwr vpwr rag rap blackless
xrb clk vgnd vpwr data data sleep sleep_b vgnd vgnd vpwr vpwr rbg rbp blackfoot
xrc clk vgnd vpwr vpwr vpwr sleep sleep_b vgnd vgnd vpwr vpwr rcg rcp blackfoot
crag rag 0 5f
crap rap 0 5f
crbg rbg 0 5f
crbp rbp 0 5f
crcg rcg 0 5f
crcp rcp 0 5f

.control
set num_threads=1
set rndseed=1
let half = vdd / 2
let limit = 0.1 * vdd

* Measure both waves with a long low phase
tran 2p 10n
meas tran clock_rise when v(clk)=$&half rise=1
meas tran clock_fall when v(clk)=$&half fall=1
foreach chain a b
  meas tran last_rise when v({$chain}6)=$&half rise=1
  let evaluate = 1e12 * (last_rise - clock_rise)
  let settled = 0
  foreach level 0 1 2 3 4 5 6
    meas tran down when v({$chain}{$level})=$&limit fall=1
    let settled = max(settled, down - clock_fall)
    let each = 1e12 * (down - clock_fall)
    echo "chain_{$chain}_level{$level}_low10_ps = $&each"
  end
  let settled = 1e12 * settled
  echo "chain_{$chain}_evaluate_ps = $&evaluate"
  echo "chain_{$chain}_precharge10_ps = $&settled"
end

* Lone cells: evaluate and precharge at the reference point
meas tran data_rise when v(data)=$&half rise=1
meas tran t1 when v(rag)=$&half rise=1
meas tran t2 when v(rap)=$&half rise=1
meas tran t3 when v(rbg)=$&half rise=1
meas tran t4 when v(rbp)=$&half rise=1
meas tran t5 when v(rcg)=$&half rise=1
meas tran t6 when v(rcp)=$&half rise=1
meas tran t7 when v(rag)=$&half fall=1
meas tran t8 when v(rap)=$&half fall=1
meas tran t9 when v(rbg)=$&half fall=1
meas tran t10 when v(rbp)=$&half fall=1
let footless_eval_g = 1e12 * (t1 - data_rise)
let footless_eval_p = 1e12 * (t2 - data_rise)
let footed_eval_g = 1e12 * (t3 - data_rise)
let footed_eval_p = 1e12 * (t4 - data_rise)
let footed_clk_g = 1e12 * (t5 - clock_rise)
let footed_clk_p = 1e12 * (t6 - clock_rise)
let footless_pre_g = 1e12 * (t7 - clock_fall)
let footless_pre_p = 1e12 * (t8 - clock_fall)
let footed_pre_g = 1e12 * (t9 - clock_fall)
let footed_pre_p = 1e12 * (t10 - clock_fall)
print footless_eval_g footless_eval_p footless_pre_g footless_pre_p
print footed_eval_g footed_eval_p footed_clk_g footed_clk_p footed_pre_g footed_pre_p

* Find each chain's shortest low phase, 50% to 50%, after which every level reads 0 from the
* next CLK rise to 2 ns later: the brackets are checked first, then 12 halvings
foreach chain a b
  set good = 3e-9
  set bad = 1e-10
  set tries = ( $bad $good )
  repeat 14
    if $#tries > 0
      set low = $tries[1]
      shift tries
    else
      let middle = ($good + $bad) / 2
      set low = "$&middle"
    end
    alterparam low=$low
    reset
    tran 2p 10n
    let from = $low + fall + ramp / 2
    let to = from + 2e-9
    let worst = 0
    foreach level 0 1 2 3 4 5 6
      meas tran peak max v({$chain}{$level}) from=$&from to=$&to
      let worst = max(worst, peak)
    end
    let worst_pct = 100 * worst / vdd
    echo "chain $chain low $low worst $&worst_pct"
    if $low = $bad
      if worst < limit
        echo "error: a 100 ps low phase already precharges chain $chain"
      end
    else
      if $low = $good
        if worst > limit
          echo "error: a 3 ns low phase leaves a level of chain $chain discharged"
        end
      else
        if worst > limit
          set bad = $low
        else
          set good = $low
        end
      end
    end
  end
  let shortest = 1e12 * $good
  echo "chain_{$chain}_low_min_ps = $&shortest"
end
.endc
.end
