Setup and hold of lbd_and2_1 just inside and just outside the Liberty
* At the corner that corner.sp sets (models, temperature and the parameter vdd),
* with CLK and data transitions of 0.1 ns (20% to 80%, so a 0.166667 ns ramp)
* and 0.005 pF on X. CLK passes its midpoint at 1.116667 ns and the run ends at
* 3.783333 ns. The midpoint of the data edge is placed the Liberty's setup
* before the CLK midpoint, or its hold after it, plus the margin (inside, which
* must pass) or less the margin (outside, which must fail). The test writes
* corner.sp and limits.sp, which sets every setup and hold and the margin, and
* copies the netlist beside the deck.
.include corner.sp
.include lbd_and2_1.spice
.include limits.sp
* Hold the time step by trtol under a 20 ps ceiling rather than by a fixed small
* step, which keeps every peak within 8 mV of a run with 1 ps steps in well under
* half its time
.option gmin=1e-15 reltol=1e-4 method=gear trtol=0.05 klu

* Start of a data ramp centred on the CLK midpoint
.param start=1.033333n ramp=0.166667n

vvdd vdd 0 {vdd}

* Setups start with CLK low, holds with CLK raised at 0.1 ns
vclk_setup clk_setup 0 pwl(0 0 1.033333n 0 1.2n {vdd})
vclk_hold clk_hold 0 pwl(0 0 0.1n 0 0.266667n {vdd} 1.033333n {vdd} 1.2n 0)

* A setup: A falls before CLK rises, with B high
xa_setup_inside clk_setup a_setup_inside_a vdd 0 vdd 0 0 vdd vdd a_setup_inside_x lbd_and2_1
va_setup_inside a_setup_inside_a 0 pwl(0 {vdd} {start - a_setup - margin} {vdd} {start - a_setup - margin + ramp} 0)
ca_setup_inside_x a_setup_inside_x 0 5f
xa_setup_outside clk_setup a_setup_outside_a vdd 0 vdd 0 0 vdd vdd a_setup_outside_x lbd_and2_1
va_setup_outside a_setup_outside_a 0 pwl(0 {vdd} {start - a_setup + margin} {vdd} {start - a_setup + margin + ramp} 0)
ca_setup_outside_x a_setup_outside_x 0 5f

* A hold: A rises near the CLK fall, with B high
xa_hold_inside clk_hold a_hold_inside_a vdd 0 vdd 0 0 vdd vdd a_hold_inside_x lbd_and2_1
va_hold_inside a_hold_inside_a 0 pwl(0 0 {start + a_hold + margin} 0 {start + a_hold + margin + ramp} {vdd})
ca_hold_inside_x a_hold_inside_x 0 5f
xa_hold_outside clk_hold a_hold_outside_a vdd 0 vdd 0 0 vdd vdd a_hold_outside_x lbd_and2_1
va_hold_outside a_hold_outside_a 0 pwl(0 0 {start + a_hold - margin} 0 {start + a_hold - margin + ramp} {vdd})
ca_hold_outside_x a_hold_outside_x 0 5f

* B setup: B falls before CLK rises, with A high
xb_setup_inside clk_setup vdd b_setup_inside_b 0 vdd 0 0 vdd vdd b_setup_inside_x lbd_and2_1
vb_setup_inside b_setup_inside_b 0 pwl(0 {vdd} {start - b_setup - margin} {vdd} {start - b_setup - margin + ramp} 0)
cb_setup_inside_x b_setup_inside_x 0 5f
xb_setup_outside clk_setup vdd b_setup_outside_b 0 vdd 0 0 vdd vdd b_setup_outside_x lbd_and2_1
vb_setup_outside b_setup_outside_b 0 pwl(0 {vdd} {start - b_setup + margin} {vdd} {start - b_setup + margin + ramp} 0)
cb_setup_outside_x b_setup_outside_x 0 5f

* B hold: B rises near the CLK fall, with A high
xb_hold_inside clk_hold vdd b_hold_inside_b 0 vdd 0 0 vdd vdd b_hold_inside_x lbd_and2_1
vb_hold_inside b_hold_inside_b 0 pwl(0 0 {start + b_hold + margin} 0 {start + b_hold + margin + ramp} {vdd})
cb_hold_inside_x b_hold_inside_x 0 5f
xb_hold_outside clk_hold vdd b_hold_outside_b 0 vdd 0 0 vdd vdd b_hold_outside_x lbd_and2_1
vb_hold_outside b_hold_outside_b 0 pwl(0 0 {start + b_hold - margin} 0 {start + b_hold - margin + ramp} {vdd})
cb_hold_outside_x b_hold_outside_x 0 5f

.control
set num_threads=1
tran 1p 3.783333n 0 20p

* Read X at its peak in the window and at the window's end
meas tran a_setup_inside_x_peak max v(a_setup_inside_x) from=1.116667n to=3.783333n
meas tran a_setup_inside_x_end find v(a_setup_inside_x) at=3.783333n
meas tran a_setup_outside_x_peak max v(a_setup_outside_x) from=1.116667n to=3.783333n
meas tran a_setup_outside_x_end find v(a_setup_outside_x) at=3.783333n
meas tran a_hold_inside_x_peak max v(a_hold_inside_x) from=0 to=3.783333n
meas tran a_hold_inside_x_end find v(a_hold_inside_x) at=3.783333n
meas tran a_hold_outside_x_peak max v(a_hold_outside_x) from=0 to=3.783333n
meas tran a_hold_outside_x_end find v(a_hold_outside_x) at=3.783333n
meas tran b_setup_inside_x_peak max v(b_setup_inside_x) from=1.116667n to=3.783333n
meas tran b_setup_inside_x_end find v(b_setup_inside_x) at=3.783333n
meas tran b_setup_outside_x_peak max v(b_setup_outside_x) from=1.116667n to=3.783333n
meas tran b_setup_outside_x_end find v(b_setup_outside_x) at=3.783333n
meas tran b_hold_inside_x_peak max v(b_hold_inside_x) from=0 to=3.783333n
meas tran b_hold_inside_x_end find v(b_hold_inside_x) at=3.783333n
meas tran b_hold_outside_x_peak max v(b_hold_outside_x) from=0 to=3.783333n
meas tran b_hold_outside_x_end find v(b_hold_outside_x) at=3.783333n
quit
.endc
.end
