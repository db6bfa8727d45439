Setups of lbd_black_1 just inside and just outside the Liberty
* At the corner that corner.sp sets (models, temperature and the parameter vdd),
* with CLK and data transitions of 0.1 ns (20% to 80%, so a 0.166667 ns ramp)
* and 0.005 pF on G and P. Each cell starts with CLK low and its data pin high,
* and the data pin falls before CLK rises. CLK passes its midpoint at 1.116667 ns
* and the run ends at 3.783333 ns. The midpoint of the data edge is placed the
* Liberty's setup before the CLK midpoint plus the margin (inside, which must
* pass) or less the margin (outside, which must fail). The test writes corner.sp
* and limits.sp, which sets every setup and the margin, and copies the netlist
* beside the deck. The PH and GH setups are in
* constraints_black_ph.sp and constraints_black_gh.sp.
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
vclk clk 0 pwl(0 0 1.033333n 0 1.2n {vdd})

* GL setup, with PH high and GH and PL low
xgl_setup_inside clk 0 vdd gl_setup_inside_gl 0 0 vdd 0 0 vdd vdd gl_setup_inside_g gl_setup_inside_p lbd_black_1
vgl_setup_inside gl_setup_inside_gl 0 pwl(0 {vdd} {start - gl_setup - margin} {vdd} {start - gl_setup - margin + ramp} 0)
cgl_setup_inside_g gl_setup_inside_g 0 5f
cgl_setup_inside_p gl_setup_inside_p 0 5f
xgl_setup_outside clk 0 vdd gl_setup_outside_gl 0 0 vdd 0 0 vdd vdd gl_setup_outside_g gl_setup_outside_p lbd_black_1
vgl_setup_outside gl_setup_outside_gl 0 pwl(0 {vdd} {start - gl_setup + margin} {vdd} {start - gl_setup + margin + ramp} 0)
cgl_setup_outside_g gl_setup_outside_g 0 5f
cgl_setup_outside_p gl_setup_outside_p 0 5f

* PL setup, with PH high and GH and GL low
xpl_setup_inside clk 0 vdd 0 pl_setup_inside_pl 0 vdd 0 0 vdd vdd pl_setup_inside_g pl_setup_inside_p lbd_black_1
vpl_setup_inside pl_setup_inside_pl 0 pwl(0 {vdd} {start - pl_setup - margin} {vdd} {start - pl_setup - margin + ramp} 0)
cpl_setup_inside_g pl_setup_inside_g 0 5f
cpl_setup_inside_p pl_setup_inside_p 0 5f
xpl_setup_outside clk 0 vdd 0 pl_setup_outside_pl 0 vdd 0 0 vdd vdd pl_setup_outside_g pl_setup_outside_p lbd_black_1
vpl_setup_outside pl_setup_outside_pl 0 pwl(0 {vdd} {start - pl_setup + margin} {vdd} {start - pl_setup + margin + ramp} 0)
cpl_setup_outside_g pl_setup_outside_g 0 5f
cpl_setup_outside_p pl_setup_outside_p 0 5f

.control
set num_threads=1
tran 1p 3.783333n 0 20p

* Read G and P at their peaks from the CLK midpoint and at the end of the run
meas tran gl_setup_inside_g_peak max v(gl_setup_inside_g) from=1.116667n to=3.783333n
meas tran gl_setup_inside_g_end find v(gl_setup_inside_g) at=3.783333n
meas tran gl_setup_inside_p_peak max v(gl_setup_inside_p) from=1.116667n to=3.783333n
meas tran gl_setup_inside_p_end find v(gl_setup_inside_p) at=3.783333n
meas tran gl_setup_outside_g_peak max v(gl_setup_outside_g) from=1.116667n to=3.783333n
meas tran gl_setup_outside_g_end find v(gl_setup_outside_g) at=3.783333n
meas tran gl_setup_outside_p_peak max v(gl_setup_outside_p) from=1.116667n to=3.783333n
meas tran gl_setup_outside_p_end find v(gl_setup_outside_p) at=3.783333n
meas tran pl_setup_inside_g_peak max v(pl_setup_inside_g) from=1.116667n to=3.783333n
meas tran pl_setup_inside_g_end find v(pl_setup_inside_g) at=3.783333n
meas tran pl_setup_inside_p_peak max v(pl_setup_inside_p) from=1.116667n to=3.783333n
meas tran pl_setup_inside_p_end find v(pl_setup_inside_p) at=3.783333n
meas tran pl_setup_outside_g_peak max v(pl_setup_outside_g) from=1.116667n to=3.783333n
meas tran pl_setup_outside_g_end find v(pl_setup_outside_g) at=3.783333n
meas tran pl_setup_outside_p_peak max v(pl_setup_outside_p) from=1.116667n to=3.783333n
meas tran pl_setup_outside_p_end find v(pl_setup_outside_p) at=3.783333n
quit
.endc
.end
