Setups and holds of PH of lbd_black_1 in each state in which PH alone decides an output
* At the corner that corner.sp sets (models, temperature and the parameter vdd),
* with CLK and data transitions of 0.1 ns (20% to 80%, so a 0.166667 ns ramp)
* and 0.005 pF on G and P. GH is low throughout. PH alone decides G with GL high
* and PL low, P with PL high and GL low, and both outputs with GL and PL high.
* A setup starts with CLK low and PH high, and PH falls before CLK rises. A hold
* starts with CLK and PH low, CLK rises at 0.1 ns, and PH rises near the CLK
* fall. CLK passes its midpoint at 1.116667 ns and the run ends at 3.783333 ns.
* The midpoint of the PH edge is placed the Liberty's setup before the CLK
* midpoint, or its hold after it, plus the margin (inside, which must pass) or
* less the margin (outside). The test writes corner.sp and limits.sp, which sets
* the setup and hold of every state and the margin, and copies the netlist
* beside the deck.
.include corner.sp
.include lbd_black_1.spice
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

* PH setup, with GL and PL high
xph_setup_inside clk_setup 0 ph_setup_inside_ph vdd vdd 0 vdd 0 0 vdd vdd ph_setup_inside_g ph_setup_inside_p lbd_black_1
vph_setup_inside ph_setup_inside_ph 0 pwl(0 {vdd} {start - ph_setup - margin} {vdd} {start - ph_setup - margin + ramp} 0)
cph_setup_inside_g ph_setup_inside_g 0 5f
cph_setup_inside_p ph_setup_inside_p 0 5f
xph_setup_outside clk_setup 0 ph_setup_outside_ph vdd vdd 0 vdd 0 0 vdd vdd ph_setup_outside_g ph_setup_outside_p lbd_black_1
vph_setup_outside ph_setup_outside_ph 0 pwl(0 {vdd} {start - ph_setup + margin} {vdd} {start - ph_setup + margin + ramp} 0)
cph_setup_outside_g ph_setup_outside_g 0 5f
cph_setup_outside_p ph_setup_outside_p 0 5f

* PH setup, with GL high and PL low
xph_setup_g_inside clk_setup 0 ph_setup_g_inside_ph vdd 0 0 vdd 0 0 vdd vdd ph_setup_g_inside_g ph_setup_g_inside_p lbd_black_1
vph_setup_g_inside ph_setup_g_inside_ph 0 pwl(0 {vdd} {start - ph_setup_g - margin} {vdd} {start - ph_setup_g - margin + ramp} 0)
cph_setup_g_inside_g ph_setup_g_inside_g 0 5f
cph_setup_g_inside_p ph_setup_g_inside_p 0 5f
xph_setup_g_outside clk_setup 0 ph_setup_g_outside_ph vdd 0 0 vdd 0 0 vdd vdd ph_setup_g_outside_g ph_setup_g_outside_p lbd_black_1
vph_setup_g_outside ph_setup_g_outside_ph 0 pwl(0 {vdd} {start - ph_setup_g + margin} {vdd} {start - ph_setup_g + margin + ramp} 0)
cph_setup_g_outside_g ph_setup_g_outside_g 0 5f
cph_setup_g_outside_p ph_setup_g_outside_p 0 5f

* PH setup, with PL high and GL low
xph_setup_p_inside clk_setup 0 ph_setup_p_inside_ph 0 vdd 0 vdd 0 0 vdd vdd ph_setup_p_inside_g ph_setup_p_inside_p lbd_black_1
vph_setup_p_inside ph_setup_p_inside_ph 0 pwl(0 {vdd} {start - ph_setup_p - margin} {vdd} {start - ph_setup_p - margin + ramp} 0)
cph_setup_p_inside_g ph_setup_p_inside_g 0 5f
cph_setup_p_inside_p ph_setup_p_inside_p 0 5f
xph_setup_p_outside clk_setup 0 ph_setup_p_outside_ph 0 vdd 0 vdd 0 0 vdd vdd ph_setup_p_outside_g ph_setup_p_outside_p lbd_black_1
vph_setup_p_outside ph_setup_p_outside_ph 0 pwl(0 {vdd} {start - ph_setup_p + margin} {vdd} {start - ph_setup_p + margin + ramp} 0)
cph_setup_p_outside_g ph_setup_p_outside_g 0 5f
cph_setup_p_outside_p ph_setup_p_outside_p 0 5f

* PH hold, with GL and PL high
xph_hold_inside clk_hold 0 ph_hold_inside_ph vdd vdd 0 vdd 0 0 vdd vdd ph_hold_inside_g ph_hold_inside_p lbd_black_1
vph_hold_inside ph_hold_inside_ph 0 pwl(0 0 {start + ph_hold + margin} 0 {start + ph_hold + margin + ramp} {vdd})
cph_hold_inside_g ph_hold_inside_g 0 5f
cph_hold_inside_p ph_hold_inside_p 0 5f
xph_hold_outside clk_hold 0 ph_hold_outside_ph vdd vdd 0 vdd 0 0 vdd vdd ph_hold_outside_g ph_hold_outside_p lbd_black_1
vph_hold_outside ph_hold_outside_ph 0 pwl(0 0 {start + ph_hold - margin} 0 {start + ph_hold - margin + ramp} {vdd})
cph_hold_outside_g ph_hold_outside_g 0 5f
cph_hold_outside_p ph_hold_outside_p 0 5f

* PH hold, with GL high and PL low
xph_hold_g_inside clk_hold 0 ph_hold_g_inside_ph vdd 0 0 vdd 0 0 vdd vdd ph_hold_g_inside_g ph_hold_g_inside_p lbd_black_1
vph_hold_g_inside ph_hold_g_inside_ph 0 pwl(0 0 {start + ph_hold_g + margin} 0 {start + ph_hold_g + margin + ramp} {vdd})
cph_hold_g_inside_g ph_hold_g_inside_g 0 5f
cph_hold_g_inside_p ph_hold_g_inside_p 0 5f
xph_hold_g_outside clk_hold 0 ph_hold_g_outside_ph vdd 0 0 vdd 0 0 vdd vdd ph_hold_g_outside_g ph_hold_g_outside_p lbd_black_1
vph_hold_g_outside ph_hold_g_outside_ph 0 pwl(0 0 {start + ph_hold_g - margin} 0 {start + ph_hold_g - margin + ramp} {vdd})
cph_hold_g_outside_g ph_hold_g_outside_g 0 5f
cph_hold_g_outside_p ph_hold_g_outside_p 0 5f

* PH hold, with PL high and GL low
xph_hold_p_inside clk_hold 0 ph_hold_p_inside_ph 0 vdd 0 vdd 0 0 vdd vdd ph_hold_p_inside_g ph_hold_p_inside_p lbd_black_1
vph_hold_p_inside ph_hold_p_inside_ph 0 pwl(0 0 {start + ph_hold_p + margin} 0 {start + ph_hold_p + margin + ramp} {vdd})
cph_hold_p_inside_g ph_hold_p_inside_g 0 5f
cph_hold_p_inside_p ph_hold_p_inside_p 0 5f
xph_hold_p_outside clk_hold 0 ph_hold_p_outside_ph 0 vdd 0 vdd 0 0 vdd vdd ph_hold_p_outside_g ph_hold_p_outside_p lbd_black_1
vph_hold_p_outside ph_hold_p_outside_ph 0 pwl(0 0 {start + ph_hold_p - margin} 0 {start + ph_hold_p - margin + ramp} {vdd})
cph_hold_p_outside_g ph_hold_p_outside_g 0 5f
cph_hold_p_outside_p ph_hold_p_outside_p 0 5f

.control
set num_threads=1
tran 1p 3.783333n 0 20p

* Read G and P at their peaks in the window of each check (from the CLK
* midpoint for a setup, the whole run for a hold) and at the end of the run
meas tran ph_setup_inside_g_peak max v(ph_setup_inside_g) from=1.116667n to=3.783333n
meas tran ph_setup_inside_g_end find v(ph_setup_inside_g) at=3.783333n
meas tran ph_setup_inside_p_peak max v(ph_setup_inside_p) from=1.116667n to=3.783333n
meas tran ph_setup_inside_p_end find v(ph_setup_inside_p) at=3.783333n
meas tran ph_setup_outside_g_peak max v(ph_setup_outside_g) from=1.116667n to=3.783333n
meas tran ph_setup_outside_g_end find v(ph_setup_outside_g) at=3.783333n
meas tran ph_setup_outside_p_peak max v(ph_setup_outside_p) from=1.116667n to=3.783333n
meas tran ph_setup_outside_p_end find v(ph_setup_outside_p) at=3.783333n
meas tran ph_setup_g_inside_g_peak max v(ph_setup_g_inside_g) from=1.116667n to=3.783333n
meas tran ph_setup_g_inside_g_end find v(ph_setup_g_inside_g) at=3.783333n
meas tran ph_setup_g_inside_p_peak max v(ph_setup_g_inside_p) from=1.116667n to=3.783333n
meas tran ph_setup_g_inside_p_end find v(ph_setup_g_inside_p) at=3.783333n
meas tran ph_setup_g_outside_g_peak max v(ph_setup_g_outside_g) from=1.116667n to=3.783333n
meas tran ph_setup_g_outside_g_end find v(ph_setup_g_outside_g) at=3.783333n
meas tran ph_setup_g_outside_p_peak max v(ph_setup_g_outside_p) from=1.116667n to=3.783333n
meas tran ph_setup_g_outside_p_end find v(ph_setup_g_outside_p) at=3.783333n
meas tran ph_setup_p_inside_g_peak max v(ph_setup_p_inside_g) from=1.116667n to=3.783333n
meas tran ph_setup_p_inside_g_end find v(ph_setup_p_inside_g) at=3.783333n
meas tran ph_setup_p_inside_p_peak max v(ph_setup_p_inside_p) from=1.116667n to=3.783333n
meas tran ph_setup_p_inside_p_end find v(ph_setup_p_inside_p) at=3.783333n
meas tran ph_setup_p_outside_g_peak max v(ph_setup_p_outside_g) from=1.116667n to=3.783333n
meas tran ph_setup_p_outside_g_end find v(ph_setup_p_outside_g) at=3.783333n
meas tran ph_setup_p_outside_p_peak max v(ph_setup_p_outside_p) from=1.116667n to=3.783333n
meas tran ph_setup_p_outside_p_end find v(ph_setup_p_outside_p) at=3.783333n
meas tran ph_hold_inside_g_peak max v(ph_hold_inside_g) from=0 to=3.783333n
meas tran ph_hold_inside_g_end find v(ph_hold_inside_g) at=3.783333n
meas tran ph_hold_inside_p_peak max v(ph_hold_inside_p) from=0 to=3.783333n
meas tran ph_hold_inside_p_end find v(ph_hold_inside_p) at=3.783333n
meas tran ph_hold_outside_g_peak max v(ph_hold_outside_g) from=0 to=3.783333n
meas tran ph_hold_outside_g_end find v(ph_hold_outside_g) at=3.783333n
meas tran ph_hold_outside_p_peak max v(ph_hold_outside_p) from=0 to=3.783333n
meas tran ph_hold_outside_p_end find v(ph_hold_outside_p) at=3.783333n
meas tran ph_hold_g_inside_g_peak max v(ph_hold_g_inside_g) from=0 to=3.783333n
meas tran ph_hold_g_inside_g_end find v(ph_hold_g_inside_g) at=3.783333n
meas tran ph_hold_g_inside_p_peak max v(ph_hold_g_inside_p) from=0 to=3.783333n
meas tran ph_hold_g_inside_p_end find v(ph_hold_g_inside_p) at=3.783333n
meas tran ph_hold_g_outside_g_peak max v(ph_hold_g_outside_g) from=0 to=3.783333n
meas tran ph_hold_g_outside_g_end find v(ph_hold_g_outside_g) at=3.783333n
meas tran ph_hold_g_outside_p_peak max v(ph_hold_g_outside_p) from=0 to=3.783333n
meas tran ph_hold_g_outside_p_end find v(ph_hold_g_outside_p) at=3.783333n
meas tran ph_hold_p_inside_g_peak max v(ph_hold_p_inside_g) from=0 to=3.783333n
meas tran ph_hold_p_inside_g_end find v(ph_hold_p_inside_g) at=3.783333n
meas tran ph_hold_p_inside_p_peak max v(ph_hold_p_inside_p) from=0 to=3.783333n
meas tran ph_hold_p_inside_p_end find v(ph_hold_p_inside_p) at=3.783333n
meas tran ph_hold_p_outside_g_peak max v(ph_hold_p_outside_g) from=0 to=3.783333n
meas tran ph_hold_p_outside_g_end find v(ph_hold_p_outside_g) at=3.783333n
meas tran ph_hold_p_outside_p_peak max v(ph_hold_p_outside_p) from=0 to=3.783333n
meas tran ph_hold_p_outside_p_end find v(ph_hold_p_outside_p) at=3.783333n
quit
.endc
.end
