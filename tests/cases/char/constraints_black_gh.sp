Setup and hold of GH of lbd_black_1 just inside and just outside the Liberty
* At the corner that corner.sp sets (models, temperature and the parameter vdd),
* with CLK and data transitions of 0.1 ns (20% to 80%, so a 0.166667 ns ramp)
* and 0.005 pF on G and P. GH alone decides G and P stays low in each of five
* states: PH, GL and PL low; GL high; PL high; GL and PL high; and PH high with
* GL and PL low. A setup starts with CLK low and GH high, and GH falls before
* CLK rises. A hold starts with CLK and GH low, CLK rises at 0.1 ns, and GH rises
* near the CLK fall. CLK passes its midpoint at 1.116667 ns and the run ends at
* 3.783333 ns. The midpoint of the GH edge is placed the Liberty's setup before
* the CLK midpoint, or its hold after it, plus the margin (inside, which must
* pass) or less the margin (outside). The test writes corner.sp and limits.sp,
* which sets the setup and hold of every state and the margin, and copies the
* netlist beside the deck.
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

* GH setup, with PH, GL and PL low
xgh_setup_inside clk_setup gh_setup_inside_gh 0 0 0 0 vdd 0 0 vdd vdd gh_setup_inside_g gh_setup_inside_p lbd_black_1
vgh_setup_inside gh_setup_inside_gh 0 pwl(0 {vdd} {start - gh_setup - margin} {vdd} {start - gh_setup - margin + ramp} 0)
cgh_setup_inside_g gh_setup_inside_g 0 5f
cgh_setup_inside_p gh_setup_inside_p 0 5f
xgh_setup_outside clk_setup gh_setup_outside_gh 0 0 0 0 vdd 0 0 vdd vdd gh_setup_outside_g gh_setup_outside_p lbd_black_1
vgh_setup_outside gh_setup_outside_gh 0 pwl(0 {vdd} {start - gh_setup + margin} {vdd} {start - gh_setup + margin + ramp} 0)
cgh_setup_outside_g gh_setup_outside_g 0 5f
cgh_setup_outside_p gh_setup_outside_p 0 5f

* GH setup, with GL high and PH and PL low
xgh_setup_gl_inside clk_setup gh_setup_gl_inside_gh 0 vdd 0 0 vdd 0 0 vdd vdd gh_setup_gl_inside_g gh_setup_gl_inside_p lbd_black_1
vgh_setup_gl_inside gh_setup_gl_inside_gh 0 pwl(0 {vdd} {start - gh_setup_gl - margin} {vdd} {start - gh_setup_gl - margin + ramp} 0)
cgh_setup_gl_inside_g gh_setup_gl_inside_g 0 5f
cgh_setup_gl_inside_p gh_setup_gl_inside_p 0 5f
xgh_setup_gl_outside clk_setup gh_setup_gl_outside_gh 0 vdd 0 0 vdd 0 0 vdd vdd gh_setup_gl_outside_g gh_setup_gl_outside_p lbd_black_1
vgh_setup_gl_outside gh_setup_gl_outside_gh 0 pwl(0 {vdd} {start - gh_setup_gl + margin} {vdd} {start - gh_setup_gl + margin + ramp} 0)
cgh_setup_gl_outside_g gh_setup_gl_outside_g 0 5f
cgh_setup_gl_outside_p gh_setup_gl_outside_p 0 5f

* GH setup, with PL high and PH and GL low
xgh_setup_pl_inside clk_setup gh_setup_pl_inside_gh 0 0 vdd 0 vdd 0 0 vdd vdd gh_setup_pl_inside_g gh_setup_pl_inside_p lbd_black_1
vgh_setup_pl_inside gh_setup_pl_inside_gh 0 pwl(0 {vdd} {start - gh_setup_pl - margin} {vdd} {start - gh_setup_pl - margin + ramp} 0)
cgh_setup_pl_inside_g gh_setup_pl_inside_g 0 5f
cgh_setup_pl_inside_p gh_setup_pl_inside_p 0 5f
xgh_setup_pl_outside clk_setup gh_setup_pl_outside_gh 0 0 vdd 0 vdd 0 0 vdd vdd gh_setup_pl_outside_g gh_setup_pl_outside_p lbd_black_1
vgh_setup_pl_outside gh_setup_pl_outside_gh 0 pwl(0 {vdd} {start - gh_setup_pl + margin} {vdd} {start - gh_setup_pl + margin + ramp} 0)
cgh_setup_pl_outside_g gh_setup_pl_outside_g 0 5f
cgh_setup_pl_outside_p gh_setup_pl_outside_p 0 5f

* GH setup, with GL and PL high and PH low
xgh_setup_glpl_inside clk_setup gh_setup_glpl_inside_gh 0 vdd vdd 0 vdd 0 0 vdd vdd gh_setup_glpl_inside_g gh_setup_glpl_inside_p lbd_black_1
vgh_setup_glpl_inside gh_setup_glpl_inside_gh 0 pwl(0 {vdd} {start - gh_setup_glpl - margin} {vdd} {start - gh_setup_glpl - margin + ramp} 0)
cgh_setup_glpl_inside_g gh_setup_glpl_inside_g 0 5f
cgh_setup_glpl_inside_p gh_setup_glpl_inside_p 0 5f
xgh_setup_glpl_outside clk_setup gh_setup_glpl_outside_gh 0 vdd vdd 0 vdd 0 0 vdd vdd gh_setup_glpl_outside_g gh_setup_glpl_outside_p lbd_black_1
vgh_setup_glpl_outside gh_setup_glpl_outside_gh 0 pwl(0 {vdd} {start - gh_setup_glpl + margin} {vdd} {start - gh_setup_glpl + margin + ramp} 0)
cgh_setup_glpl_outside_g gh_setup_glpl_outside_g 0 5f
cgh_setup_glpl_outside_p gh_setup_glpl_outside_p 0 5f

* GH setup, with PH high and GL and PL low
xgh_setup_ph_inside clk_setup gh_setup_ph_inside_gh vdd 0 0 0 vdd 0 0 vdd vdd gh_setup_ph_inside_g gh_setup_ph_inside_p lbd_black_1
vgh_setup_ph_inside gh_setup_ph_inside_gh 0 pwl(0 {vdd} {start - gh_setup_ph - margin} {vdd} {start - gh_setup_ph - margin + ramp} 0)
cgh_setup_ph_inside_g gh_setup_ph_inside_g 0 5f
cgh_setup_ph_inside_p gh_setup_ph_inside_p 0 5f
xgh_setup_ph_outside clk_setup gh_setup_ph_outside_gh vdd 0 0 0 vdd 0 0 vdd vdd gh_setup_ph_outside_g gh_setup_ph_outside_p lbd_black_1
vgh_setup_ph_outside gh_setup_ph_outside_gh 0 pwl(0 {vdd} {start - gh_setup_ph + margin} {vdd} {start - gh_setup_ph + margin + ramp} 0)
cgh_setup_ph_outside_g gh_setup_ph_outside_g 0 5f
cgh_setup_ph_outside_p gh_setup_ph_outside_p 0 5f

* GH hold, with PH, GL and PL low
xgh_hold_inside clk_hold gh_hold_inside_gh 0 0 0 0 vdd 0 0 vdd vdd gh_hold_inside_g gh_hold_inside_p lbd_black_1
vgh_hold_inside gh_hold_inside_gh 0 pwl(0 0 {start + gh_hold + margin} 0 {start + gh_hold + margin + ramp} {vdd})
cgh_hold_inside_g gh_hold_inside_g 0 5f
cgh_hold_inside_p gh_hold_inside_p 0 5f
xgh_hold_outside clk_hold gh_hold_outside_gh 0 0 0 0 vdd 0 0 vdd vdd gh_hold_outside_g gh_hold_outside_p lbd_black_1
vgh_hold_outside gh_hold_outside_gh 0 pwl(0 0 {start + gh_hold - margin} 0 {start + gh_hold - margin + ramp} {vdd})
cgh_hold_outside_g gh_hold_outside_g 0 5f
cgh_hold_outside_p gh_hold_outside_p 0 5f

* GH hold, with GL high and PH and PL low
xgh_hold_gl_inside clk_hold gh_hold_gl_inside_gh 0 vdd 0 0 vdd 0 0 vdd vdd gh_hold_gl_inside_g gh_hold_gl_inside_p lbd_black_1
vgh_hold_gl_inside gh_hold_gl_inside_gh 0 pwl(0 0 {start + gh_hold_gl + margin} 0 {start + gh_hold_gl + margin + ramp} {vdd})
cgh_hold_gl_inside_g gh_hold_gl_inside_g 0 5f
cgh_hold_gl_inside_p gh_hold_gl_inside_p 0 5f
xgh_hold_gl_outside clk_hold gh_hold_gl_outside_gh 0 vdd 0 0 vdd 0 0 vdd vdd gh_hold_gl_outside_g gh_hold_gl_outside_p lbd_black_1
vgh_hold_gl_outside gh_hold_gl_outside_gh 0 pwl(0 0 {start + gh_hold_gl - margin} 0 {start + gh_hold_gl - margin + ramp} {vdd})
cgh_hold_gl_outside_g gh_hold_gl_outside_g 0 5f
cgh_hold_gl_outside_p gh_hold_gl_outside_p 0 5f

* GH hold, with PL high and PH and GL low
xgh_hold_pl_inside clk_hold gh_hold_pl_inside_gh 0 0 vdd 0 vdd 0 0 vdd vdd gh_hold_pl_inside_g gh_hold_pl_inside_p lbd_black_1
vgh_hold_pl_inside gh_hold_pl_inside_gh 0 pwl(0 0 {start + gh_hold_pl + margin} 0 {start + gh_hold_pl + margin + ramp} {vdd})
cgh_hold_pl_inside_g gh_hold_pl_inside_g 0 5f
cgh_hold_pl_inside_p gh_hold_pl_inside_p 0 5f
xgh_hold_pl_outside clk_hold gh_hold_pl_outside_gh 0 0 vdd 0 vdd 0 0 vdd vdd gh_hold_pl_outside_g gh_hold_pl_outside_p lbd_black_1
vgh_hold_pl_outside gh_hold_pl_outside_gh 0 pwl(0 0 {start + gh_hold_pl - margin} 0 {start + gh_hold_pl - margin + ramp} {vdd})
cgh_hold_pl_outside_g gh_hold_pl_outside_g 0 5f
cgh_hold_pl_outside_p gh_hold_pl_outside_p 0 5f

* GH hold, with GL and PL high and PH low
xgh_hold_glpl_inside clk_hold gh_hold_glpl_inside_gh 0 vdd vdd 0 vdd 0 0 vdd vdd gh_hold_glpl_inside_g gh_hold_glpl_inside_p lbd_black_1
vgh_hold_glpl_inside gh_hold_glpl_inside_gh 0 pwl(0 0 {start + gh_hold_glpl + margin} 0 {start + gh_hold_glpl + margin + ramp} {vdd})
cgh_hold_glpl_inside_g gh_hold_glpl_inside_g 0 5f
cgh_hold_glpl_inside_p gh_hold_glpl_inside_p 0 5f
xgh_hold_glpl_outside clk_hold gh_hold_glpl_outside_gh 0 vdd vdd 0 vdd 0 0 vdd vdd gh_hold_glpl_outside_g gh_hold_glpl_outside_p lbd_black_1
vgh_hold_glpl_outside gh_hold_glpl_outside_gh 0 pwl(0 0 {start + gh_hold_glpl - margin} 0 {start + gh_hold_glpl - margin + ramp} {vdd})
cgh_hold_glpl_outside_g gh_hold_glpl_outside_g 0 5f
cgh_hold_glpl_outside_p gh_hold_glpl_outside_p 0 5f

* GH hold, with PH high and GL and PL low
xgh_hold_ph_inside clk_hold gh_hold_ph_inside_gh vdd 0 0 0 vdd 0 0 vdd vdd gh_hold_ph_inside_g gh_hold_ph_inside_p lbd_black_1
vgh_hold_ph_inside gh_hold_ph_inside_gh 0 pwl(0 0 {start + gh_hold_ph + margin} 0 {start + gh_hold_ph + margin + ramp} {vdd})
cgh_hold_ph_inside_g gh_hold_ph_inside_g 0 5f
cgh_hold_ph_inside_p gh_hold_ph_inside_p 0 5f
xgh_hold_ph_outside clk_hold gh_hold_ph_outside_gh vdd 0 0 0 vdd 0 0 vdd vdd gh_hold_ph_outside_g gh_hold_ph_outside_p lbd_black_1
vgh_hold_ph_outside gh_hold_ph_outside_gh 0 pwl(0 0 {start + gh_hold_ph - margin} 0 {start + gh_hold_ph - margin + ramp} {vdd})
cgh_hold_ph_outside_g gh_hold_ph_outside_g 0 5f
cgh_hold_ph_outside_p gh_hold_ph_outside_p 0 5f
.control
set num_threads=1
tran 1p 3.783333n 0 20p

* Read G and P at their peaks in the window of each check (from the CLK
* midpoint for a setup, the whole run for a hold) and at the end of the run
meas tran gh_setup_inside_g_peak max v(gh_setup_inside_g) from=1.116667n to=3.783333n
meas tran gh_setup_inside_g_end find v(gh_setup_inside_g) at=3.783333n
meas tran gh_setup_inside_p_peak max v(gh_setup_inside_p) from=1.116667n to=3.783333n
meas tran gh_setup_inside_p_end find v(gh_setup_inside_p) at=3.783333n
meas tran gh_setup_outside_g_peak max v(gh_setup_outside_g) from=1.116667n to=3.783333n
meas tran gh_setup_outside_g_end find v(gh_setup_outside_g) at=3.783333n
meas tran gh_setup_outside_p_peak max v(gh_setup_outside_p) from=1.116667n to=3.783333n
meas tran gh_setup_outside_p_end find v(gh_setup_outside_p) at=3.783333n
meas tran gh_setup_gl_inside_g_peak max v(gh_setup_gl_inside_g) from=1.116667n to=3.783333n
meas tran gh_setup_gl_inside_g_end find v(gh_setup_gl_inside_g) at=3.783333n
meas tran gh_setup_gl_inside_p_peak max v(gh_setup_gl_inside_p) from=1.116667n to=3.783333n
meas tran gh_setup_gl_inside_p_end find v(gh_setup_gl_inside_p) at=3.783333n
meas tran gh_setup_gl_outside_g_peak max v(gh_setup_gl_outside_g) from=1.116667n to=3.783333n
meas tran gh_setup_gl_outside_g_end find v(gh_setup_gl_outside_g) at=3.783333n
meas tran gh_setup_gl_outside_p_peak max v(gh_setup_gl_outside_p) from=1.116667n to=3.783333n
meas tran gh_setup_gl_outside_p_end find v(gh_setup_gl_outside_p) at=3.783333n
meas tran gh_setup_pl_inside_g_peak max v(gh_setup_pl_inside_g) from=1.116667n to=3.783333n
meas tran gh_setup_pl_inside_g_end find v(gh_setup_pl_inside_g) at=3.783333n
meas tran gh_setup_pl_inside_p_peak max v(gh_setup_pl_inside_p) from=1.116667n to=3.783333n
meas tran gh_setup_pl_inside_p_end find v(gh_setup_pl_inside_p) at=3.783333n
meas tran gh_setup_pl_outside_g_peak max v(gh_setup_pl_outside_g) from=1.116667n to=3.783333n
meas tran gh_setup_pl_outside_g_end find v(gh_setup_pl_outside_g) at=3.783333n
meas tran gh_setup_pl_outside_p_peak max v(gh_setup_pl_outside_p) from=1.116667n to=3.783333n
meas tran gh_setup_pl_outside_p_end find v(gh_setup_pl_outside_p) at=3.783333n
meas tran gh_setup_glpl_inside_g_peak max v(gh_setup_glpl_inside_g) from=1.116667n to=3.783333n
meas tran gh_setup_glpl_inside_g_end find v(gh_setup_glpl_inside_g) at=3.783333n
meas tran gh_setup_glpl_inside_p_peak max v(gh_setup_glpl_inside_p) from=1.116667n to=3.783333n
meas tran gh_setup_glpl_inside_p_end find v(gh_setup_glpl_inside_p) at=3.783333n
meas tran gh_setup_glpl_outside_g_peak max v(gh_setup_glpl_outside_g) from=1.116667n to=3.783333n
meas tran gh_setup_glpl_outside_g_end find v(gh_setup_glpl_outside_g) at=3.783333n
meas tran gh_setup_glpl_outside_p_peak max v(gh_setup_glpl_outside_p) from=1.116667n to=3.783333n
meas tran gh_setup_glpl_outside_p_end find v(gh_setup_glpl_outside_p) at=3.783333n
meas tran gh_setup_ph_inside_g_peak max v(gh_setup_ph_inside_g) from=1.116667n to=3.783333n
meas tran gh_setup_ph_inside_g_end find v(gh_setup_ph_inside_g) at=3.783333n
meas tran gh_setup_ph_inside_p_peak max v(gh_setup_ph_inside_p) from=1.116667n to=3.783333n
meas tran gh_setup_ph_inside_p_end find v(gh_setup_ph_inside_p) at=3.783333n
meas tran gh_setup_ph_outside_g_peak max v(gh_setup_ph_outside_g) from=1.116667n to=3.783333n
meas tran gh_setup_ph_outside_g_end find v(gh_setup_ph_outside_g) at=3.783333n
meas tran gh_setup_ph_outside_p_peak max v(gh_setup_ph_outside_p) from=1.116667n to=3.783333n
meas tran gh_setup_ph_outside_p_end find v(gh_setup_ph_outside_p) at=3.783333n
meas tran gh_hold_inside_g_peak max v(gh_hold_inside_g) from=0 to=3.783333n
meas tran gh_hold_inside_g_end find v(gh_hold_inside_g) at=3.783333n
meas tran gh_hold_inside_p_peak max v(gh_hold_inside_p) from=0 to=3.783333n
meas tran gh_hold_inside_p_end find v(gh_hold_inside_p) at=3.783333n
meas tran gh_hold_outside_g_peak max v(gh_hold_outside_g) from=0 to=3.783333n
meas tran gh_hold_outside_g_end find v(gh_hold_outside_g) at=3.783333n
meas tran gh_hold_outside_p_peak max v(gh_hold_outside_p) from=0 to=3.783333n
meas tran gh_hold_outside_p_end find v(gh_hold_outside_p) at=3.783333n
meas tran gh_hold_gl_inside_g_peak max v(gh_hold_gl_inside_g) from=0 to=3.783333n
meas tran gh_hold_gl_inside_g_end find v(gh_hold_gl_inside_g) at=3.783333n
meas tran gh_hold_gl_inside_p_peak max v(gh_hold_gl_inside_p) from=0 to=3.783333n
meas tran gh_hold_gl_inside_p_end find v(gh_hold_gl_inside_p) at=3.783333n
meas tran gh_hold_gl_outside_g_peak max v(gh_hold_gl_outside_g) from=0 to=3.783333n
meas tran gh_hold_gl_outside_g_end find v(gh_hold_gl_outside_g) at=3.783333n
meas tran gh_hold_gl_outside_p_peak max v(gh_hold_gl_outside_p) from=0 to=3.783333n
meas tran gh_hold_gl_outside_p_end find v(gh_hold_gl_outside_p) at=3.783333n
meas tran gh_hold_pl_inside_g_peak max v(gh_hold_pl_inside_g) from=0 to=3.783333n
meas tran gh_hold_pl_inside_g_end find v(gh_hold_pl_inside_g) at=3.783333n
meas tran gh_hold_pl_inside_p_peak max v(gh_hold_pl_inside_p) from=0 to=3.783333n
meas tran gh_hold_pl_inside_p_end find v(gh_hold_pl_inside_p) at=3.783333n
meas tran gh_hold_pl_outside_g_peak max v(gh_hold_pl_outside_g) from=0 to=3.783333n
meas tran gh_hold_pl_outside_g_end find v(gh_hold_pl_outside_g) at=3.783333n
meas tran gh_hold_pl_outside_p_peak max v(gh_hold_pl_outside_p) from=0 to=3.783333n
meas tran gh_hold_pl_outside_p_end find v(gh_hold_pl_outside_p) at=3.783333n
meas tran gh_hold_glpl_inside_g_peak max v(gh_hold_glpl_inside_g) from=0 to=3.783333n
meas tran gh_hold_glpl_inside_g_end find v(gh_hold_glpl_inside_g) at=3.783333n
meas tran gh_hold_glpl_inside_p_peak max v(gh_hold_glpl_inside_p) from=0 to=3.783333n
meas tran gh_hold_glpl_inside_p_end find v(gh_hold_glpl_inside_p) at=3.783333n
meas tran gh_hold_glpl_outside_g_peak max v(gh_hold_glpl_outside_g) from=0 to=3.783333n
meas tran gh_hold_glpl_outside_g_end find v(gh_hold_glpl_outside_g) at=3.783333n
meas tran gh_hold_glpl_outside_p_peak max v(gh_hold_glpl_outside_p) from=0 to=3.783333n
meas tran gh_hold_glpl_outside_p_end find v(gh_hold_glpl_outside_p) at=3.783333n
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
