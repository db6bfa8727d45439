Review case 4, output of a footed buffer after wake and after a late input fall
* Drawn buffer sizes and junctions from cells.spice, tt at 100 C (the sleep
* temperature), 1.8 V, input transition 0.1 ns, load 5 fF.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
* The default abstol of 1 pA and chgtol of 10 fC are the size of the
* leakage currents and node charges in sleep, so both are set far below them.
.option gmin=1e-15 abstol=1e-16 chgtol=1e-19 reltol=1e-4
.temp 100

.param vdd=1.8
.csparam vdd={vdd}
.param ramp={0.1n/0.6}
.param wake=1m
.csparam wake={wake}
.tran 10p {wake+5n} 0 20u

* Precharge, evaluate from 1 ns, sleep from 2 ns, wake with CLK high,
* then one precharge from wake + 2 ns and an evaluate from wake + 3 ns
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} {wake+2n} {vdd} {wake+2n+ramp} 0 {wake+3n} 0 {wake+3n+ramp} {vdd})
vsleep sleep 0 pwl(0 0 2n 0 {2n+ramp} {vdd} {wake} {vdd} {wake+ramp} 0)
vsleep_b sleep_b 0 pwl(0 {vdd} 2n {vdd} {2n+ramp} 0 {wake} 0 {wake+ramp} {vdd})

* Strobes marking the read instants, 1 ns before wake, 1 ns after and
* 1.5 ns into the evaluate that follows the precharge. Times near 1 ms
* are kept in the netlist because the control language prints 6 digits.
vbefore before 0 pwl(0 0 {wake-1n} 0 {wake-1n+1p} 1)
vwoken woken 0 pwl(0 0 {wake+1n} 0 {wake+1n+1p} 1)
vevaluated evaluated 0 pwl(0 0 {wake+4.5n} 0 {wake+4.5n+1p} 1)

* Vector 1 through sleep
xsleep clk vgnd sleep sleep_b vgnd vgnd vpwr vpwr x_sleep lbd_fbuf_1
c1 x_sleep 0 5f

* A pulse that rises and falls while CLK is high, on both buffers
vpulse pulse 0 pwl(0 0 1.3n 0 {1.3n+ramp} {vdd} 1.6n {vdd} {1.6n+ramp} 0)
xfall_fbuf clk pulse sleep sleep_b vgnd vgnd vpwr vpwr x_fall_fbuf lbd_fbuf_1
xfall_buf clk pulse sleep sleep_b vgnd vgnd vpwr vpwr x_fall_buf lbd_buf_1
c2 x_fall_fbuf 0 5f
c3 x_fall_buf 0 5f

.control
set num_threads=1
set rndseed=1
run

* Read X after the late fall, A having been low for 0.2 ns
meas tran fall_fbuf find v(x_fall_fbuf) at=1.95n
meas tran fall_buf find v(x_fall_buf) at=1.95n
let v1 = 100 * fall_fbuf / vdd
let v2 = 100 * fall_buf / vdd
echo "x_after_late_fall_pct_fbuf = $&v1"
echo "x_after_late_fall_pct_buf = $&v2"

* Read the sleeping buffer before wake, 1 ns after wake and after the precharge
let tenth = 0.1 * vdd
meas tran settle when v(xsleep.dyn)=$&tenth fall=1
meas tran dyn_before find v(xsleep.dyn) when v(before)=0.5 rise=1
meas tran x_before find v(x_sleep) when v(before)=0.5 rise=1
meas tran dyn_woken find v(xsleep.dyn) when v(woken)=0.5 rise=1
meas tran x_woken find v(x_sleep) when v(woken)=0.5 rise=1
meas tran x_evaluated find v(x_sleep) when v(evaluated)=0.5 rise=1
let settle_us = 1e6 * settle
let v3 = 100 * dyn_before / vdd
let v4 = 100 * x_before / vdd
let v5 = 100 * dyn_woken / vdd
let v6 = 100 * x_woken / vdd
let v7 = 100 * x_evaluated / vdd
let wake_us = 1e6 * wake
echo "sleep_time_us = $&wake_us"
echo "settle_us = $&settle_us"
echo "dyn_before_wake_pct = $&v3"
echo "x_before_wake_pct = $&v4"
echo "dyn_after_wake_pct = $&v5"
echo "x_after_wake_pct = $&v6"
echo "x_after_precharge_pct = $&v7"
.endc
.end
