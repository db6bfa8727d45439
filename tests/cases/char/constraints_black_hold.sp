Holds of lbd_black_1 just inside and just outside the Liberty
* At the corner that corner.sp sets (models, temperature and the parameter vdd),
* with CLK and data transitions of 0.1 ns (20% to 80%, so a 0.166667 ns ramp)
* and 0.005 pF on G and P. Each cell starts with CLK and its data pin low, CLK
* rises at 0.1 ns, and the data pin rises near the CLK fall. CLK passes its
* midpoint at 1.116667 ns and the run ends at 3.783333 ns. The midpoint of the
* data edge is placed the Liberty's hold after the CLK midpoint plus the margin
* (inside, which must pass) or less the margin (outside, which must fail). The
* test writes corner.sp and limits.sp, which sets every hold and the margin, and
* copies the netlist beside the deck. The PH and GH holds are in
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
vclk clk 0 pwl(0 0 0.1n 0 0.266667n {vdd} 1.033333n {vdd} 1.2n 0)

* GL hold, with PH high and GH and PL low
xgl_hold_inside clk 0 vdd gl_hold_inside_gl 0 0 vdd 0 0 vdd vdd gl_hold_inside_g gl_hold_inside_p lbd_black_1
vgl_hold_inside gl_hold_inside_gl 0 pwl(0 0 {start + gl_hold + margin} 0 {start + gl_hold + margin + ramp} {vdd})
cgl_hold_inside_g gl_hold_inside_g 0 5f
cgl_hold_inside_p gl_hold_inside_p 0 5f
xgl_hold_outside clk 0 vdd gl_hold_outside_gl 0 0 vdd 0 0 vdd vdd gl_hold_outside_g gl_hold_outside_p lbd_black_1
vgl_hold_outside gl_hold_outside_gl 0 pwl(0 0 {start + gl_hold - margin} 0 {start + gl_hold - margin + ramp} {vdd})
cgl_hold_outside_g gl_hold_outside_g 0 5f
cgl_hold_outside_p gl_hold_outside_p 0 5f

* PL hold, with PH high and GH and GL low
xpl_hold_inside clk 0 vdd 0 pl_hold_inside_pl 0 vdd 0 0 vdd vdd pl_hold_inside_g pl_hold_inside_p lbd_black_1
vpl_hold_inside pl_hold_inside_pl 0 pwl(0 0 {start + pl_hold + margin} 0 {start + pl_hold + margin + ramp} {vdd})
cpl_hold_inside_g pl_hold_inside_g 0 5f
cpl_hold_inside_p pl_hold_inside_p 0 5f
xpl_hold_outside clk 0 vdd 0 pl_hold_outside_pl 0 vdd 0 0 vdd vdd pl_hold_outside_g pl_hold_outside_p lbd_black_1
vpl_hold_outside pl_hold_outside_pl 0 pwl(0 0 {start + pl_hold - margin} 0 {start + pl_hold - margin + ramp} {vdd})
cpl_hold_outside_g pl_hold_outside_g 0 5f
cpl_hold_outside_p pl_hold_outside_p 0 5f

.control
set num_threads=1
tran 1p 3.783333n 0 20p

* Read G and P at their peaks over the whole run and at its end
meas tran gl_hold_inside_g_peak max v(gl_hold_inside_g) from=0 to=3.783333n
meas tran gl_hold_inside_g_end find v(gl_hold_inside_g) at=3.783333n
meas tran gl_hold_inside_p_peak max v(gl_hold_inside_p) from=0 to=3.783333n
meas tran gl_hold_inside_p_end find v(gl_hold_inside_p) at=3.783333n
meas tran gl_hold_outside_g_peak max v(gl_hold_outside_g) from=0 to=3.783333n
meas tran gl_hold_outside_g_end find v(gl_hold_outside_g) at=3.783333n
meas tran gl_hold_outside_p_peak max v(gl_hold_outside_p) from=0 to=3.783333n
meas tran gl_hold_outside_p_end find v(gl_hold_outside_p) at=3.783333n
meas tran pl_hold_inside_g_peak max v(pl_hold_inside_g) from=0 to=3.783333n
meas tran pl_hold_inside_g_end find v(pl_hold_inside_g) at=3.783333n
meas tran pl_hold_inside_p_peak max v(pl_hold_inside_p) from=0 to=3.783333n
meas tran pl_hold_inside_p_end find v(pl_hold_inside_p) at=3.783333n
meas tran pl_hold_outside_g_peak max v(pl_hold_outside_g) from=0 to=3.783333n
meas tran pl_hold_outside_g_end find v(pl_hold_outside_g) at=3.783333n
meas tran pl_hold_outside_p_peak max v(pl_hold_outside_p) from=0 to=3.783333n
meas tran pl_hold_outside_p_end find v(pl_hold_outside_p) at=3.783333n
quit
.endc
.end
