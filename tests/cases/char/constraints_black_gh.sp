Hold of GH of lbd_black_1 with PH high, a state the Liberty does not take
* At the corner that corner.sp sets (models, temperature and the parameter vdd),
* with CLK and data transitions of 0.1 ns (20% to 80%, so a 0.166667 ns ramp)
* and 0.005 pF on G and P. PH is high and GL and PL are low throughout, so GH
* alone decides G. Each cell starts with CLK and GH low, CLK rises at 0.1 ns, and
* GH rises near the CLK fall. CLK passes its midpoint at 1.116667 ns and the run
* ends at 3.783333 ns. The midpoint of the GH edge is placed the Liberty's hold
* after the CLK midpoint plus the margin (inside, which must pass) or less the
* margin (outside). The test writes corner.sp and limits.sp, which sets the hold
* and the margin, and copies the netlist beside the deck.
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
vclk clk 0 pwl(0 0 0.1n 0 0.266667n {vdd} 1.033333n {vdd} 1.2n 0)

* GH hold, with PH high and GL and PL low
xgh_hold_ph_inside clk gh_hold_ph_inside_gh vdd 0 0 0 vdd 0 0 vdd vdd gh_hold_ph_inside_g gh_hold_ph_inside_p lbd_black_1
vgh_hold_ph_inside gh_hold_ph_inside_gh 0 pwl(0 0 {start + gh_hold_ph + margin} 0 {start + gh_hold_ph + margin + ramp} {vdd})
cgh_hold_ph_inside_g gh_hold_ph_inside_g 0 5f
cgh_hold_ph_inside_p gh_hold_ph_inside_p 0 5f
xgh_hold_ph_outside clk gh_hold_ph_outside_gh vdd 0 0 0 vdd 0 0 vdd vdd gh_hold_ph_outside_g gh_hold_ph_outside_p lbd_black_1
vgh_hold_ph_outside gh_hold_ph_outside_gh 0 pwl(0 0 {start + gh_hold_ph - margin} 0 {start + gh_hold_ph - margin + ramp} {vdd})
cgh_hold_ph_outside_g gh_hold_ph_outside_g 0 5f
cgh_hold_ph_outside_p gh_hold_ph_outside_p 0 5f

.control
set num_threads=1
tran 1p 3.783333n 0 20p

* Read G and P at their peaks over the whole run and at its end
meas tran gh_hold_ph_inside_g_peak max v(gh_hold_ph_inside_g) from=0 to=3.783333n
meas tran gh_hold_ph_inside_g_end find v(gh_hold_ph_inside_g) at=3.783333n
meas tran gh_hold_ph_inside_p_peak max v(gh_hold_ph_inside_p) from=0 to=3.783333n
meas tran gh_hold_ph_inside_p_end find v(gh_hold_ph_inside_p) at=3.783333n
meas tran gh_hold_ph_outside_g_peak max v(gh_hold_ph_outside_g) from=0 to=3.783333n
meas tran gh_hold_ph_outside_g_end find v(gh_hold_ph_outside_g) at=3.783333n
meas tran gh_hold_ph_outside_p_peak max v(gh_hold_ph_outside_p) from=0 to=3.783333n
meas tran gh_hold_ph_outside_p_end find v(gh_hold_ph_outside_p) at=3.783333n
quit
.endc
.end
