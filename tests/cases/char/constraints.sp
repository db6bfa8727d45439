Setup and hold of lbd_fbuf_1 and lbd_buf_1 just inside and just outside the Liberty
* At tt, 25 C and 1.8 V, with CLK and A transitions of 0.1 ns (20% to 80%, so a
* 0.16667 ns ramp) and 0.005 pF on X. CLK passes its midpoint at 1.11667 ns and the
* run ends at 3.78333 ns. The midpoint of A is placed the Liberty's setup before the
* CLK midpoint, or its hold after it, plus the margin (inside, which must pass) or
* less the margin (outside, which must fail). X fails above 0.18 V, 10% of VDD, in
* the window of its check. The test writes limits.sp, which sets fbuf_setup,
* fbuf_hold, buf_setup and buf_hold, and copies the netlists beside the deck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lbd_fbuf_1.spice
.include lbd_buf_1.spice
.include limits.sp
.temp 25
.option gmin=1e-15 reltol=1e-4 method=gear

* Start of an A ramp centred on the CLK midpoint, and the margin
.param start=1.03333n ramp=0.166667n margin=3p

vvdd vdd 0 1.8

* lbd_fbuf_1 setup: A falls before CLK rises, X must stay low after the CLK midpoint
xfsi fsi_clk fsi_a 0 vdd 0 0 fsi_vdd fsi_vdd fsi_x lbd_fbuf_1
vfsi_vdd fsi_vdd 0 1.8
vfsi_clk fsi_clk 0 pwl(0 0 1.03333n 0 1.2n 1.8)
vfsi_a fsi_a 0 pwl(0 1.8 {start - fbuf_setup - margin} 1.8 {start - fbuf_setup - margin + ramp} 0)
cfsi_x fsi_x 0 5f
xfso fso_clk fso_a 0 vdd 0 0 fso_vdd fso_vdd fso_x lbd_fbuf_1
vfso_vdd fso_vdd 0 1.8
vfso_clk fso_clk 0 pwl(0 0 1.03333n 0 1.2n 1.8)
vfso_a fso_a 0 pwl(0 1.8 {start - fbuf_setup + margin} 1.8 {start - fbuf_setup + margin + ramp} 0)
cfso_x fso_x 0 5f

* lbd_fbuf_1 hold: CLK rises early, A rises near the CLK fall, X must stay low throughout
xfhi fhi_clk fhi_a 0 vdd 0 0 fhi_vdd fhi_vdd fhi_x lbd_fbuf_1
vfhi_vdd fhi_vdd 0 1.8
vfhi_clk fhi_clk 0 pwl(0 0 0.1n 0 0.266667n 1.8 1.03333n 1.8 1.2n 0)
vfhi_a fhi_a 0 pwl(0 0 {start + fbuf_hold + margin} 0 {start + fbuf_hold + margin + ramp} 1.8)
cfhi_x fhi_x 0 5f
xfho fho_clk fho_a 0 vdd 0 0 fho_vdd fho_vdd fho_x lbd_fbuf_1
vfho_vdd fho_vdd 0 1.8
vfho_clk fho_clk 0 pwl(0 0 0.1n 0 0.266667n 1.8 1.03333n 1.8 1.2n 0)
vfho_a fho_a 0 pwl(0 0 {start + fbuf_hold - margin} 0 {start + fbuf_hold - margin + ramp} 1.8)
cfho_x fho_x 0 5f

* lbd_buf_1 setup: CLK falls early, A falls before CLK rises, X must be low at the end
xbsi bsi_clk bsi_a 0 vdd 0 0 bsi_vdd bsi_vdd bsi_x lbd_buf_1
vbsi_vdd bsi_vdd 0 1.8
vbsi_clk bsi_clk 0 pwl(0 1.8 0.1n 1.8 0.266667n 0 1.03333n 0 1.2n 1.8)
vbsi_a bsi_a 0 pwl(0 1.8 {start - buf_setup - margin} 1.8 {start - buf_setup - margin + ramp} 0)
cbsi_x bsi_x 0 5f
xbso bso_clk bso_a 0 vdd 0 0 bso_vdd bso_vdd bso_x lbd_buf_1
vbso_vdd bso_vdd 0 1.8
vbso_clk bso_clk 0 pwl(0 1.8 0.1n 1.8 0.266667n 0 1.03333n 0 1.2n 1.8)
vbso_a bso_a 0 pwl(0 1.8 {start - buf_setup + margin} 1.8 {start - buf_setup + margin + ramp} 0)
cbso_x bso_x 0 5f

* lbd_buf_1 hold: A rises near the CLK rise, X must stay low while CLK is low
xbhi bhi_clk bhi_a 0 vdd 0 0 bhi_vdd bhi_vdd bhi_x lbd_buf_1
vbhi_vdd bhi_vdd 0 1.8
vbhi_clk bhi_clk 0 pwl(0 0 1.03333n 0 1.2n 1.8)
vbhi_a bhi_a 0 pwl(0 0 {start + buf_hold + margin} 0 {start + buf_hold + margin + ramp} 1.8)
cbhi_x bhi_x 0 5f
xbho bho_clk bho_a 0 vdd 0 0 bho_vdd bho_vdd bho_x lbd_buf_1
vbho_vdd bho_vdd 0 1.8
vbho_clk bho_clk 0 pwl(0 0 1.03333n 0 1.2n 1.8)
vbho_a bho_a 0 pwl(0 0 {start + buf_hold - margin} 0 {start + buf_hold - margin + ramp} 1.8)
cbho_x bho_x 0 5f

.control
set num_threads=1
tran 1p 3.78333n 0 2p
meas tran fbuf_setup_inside max v(fsi_x) from=1.11667n to=3.78333n
meas tran fbuf_setup_outside max v(fso_x) from=1.11667n to=3.78333n
meas tran fbuf_hold_inside max v(fhi_x) from=0 to=3.78333n
meas tran fbuf_hold_outside max v(fho_x) from=0 to=3.78333n
meas tran buf_setup_inside max v(bsi_x) from=3.58333n to=3.78333n
meas tran buf_setup_outside max v(bso_x) from=3.58333n to=3.78333n
meas tran buf_hold_inside max v(bhi_x) from=0 to=1.11667n
meas tran buf_hold_outside max v(bho_x) from=0 to=1.11667n
* Read X at the CLK midpoint as well. The hold window ends there while X is still
* rising, and max leaves out the stretch after the last timepoint inside it.
meas tran buf_hold_inside_end find v(bhi_x) at=1.11667n
meas tran buf_hold_outside_end find v(bho_x) at=1.11667n
quit
.endc
.end
