Reference point of lbd_fbuf_1 and lbd_buf_1 at tt_025C_1v80
* Each arc at 0.1 ns input transition (20% to 80%, so a 0.16667 ns ramp) and 0.005 pF.
* The netlists are included from the deck's own folder.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lbd_fbuf_1.spice
.include lbd_buf_1.spice
.temp 25
.option gmin=1e-15 reltol=1e-4

* lbd_fbuf_1, CLK rises with A high
xfbuf fclk fa fsleep fsleepb 0 0 fvdd fvdd fx lbd_fbuf_1
vfvdd fvdd 0 1.8
vfclk fclk 0 pwl(0 0 1n 0 1.16667n 1.8)
vfa fa 0 1.8
vfsleep fsleep 0 0
vfsleepb fsleepb 0 1.8
cfx fx 0 5f

* lbd_buf_1, A falls as CLK finishes falling
xfall dclk da dsleep dsleepb 0 0 dvdd dvdd dx lbd_buf_1
vdvdd dvdd 0 1.8
vdclk dclk 0 pwl(0 1.8 0.83333n 1.8 1n 0)
vda da 0 pwl(0 1.8 1n 1.8 1.16667n 0)
vdsleep dsleep 0 0
vdsleepb dsleepb 0 1.8
cdx dx 0 5f

* lbd_buf_1, CLK falls after A fell with CLK high
xbefore bclk ba bsleep bsleepb 0 0 bvdd bvdd bx lbd_buf_1
vbvdd bvdd 0 1.8
vbclk bclk 0 pwl(0 1.8 1n 1.8 1.16667n 0)
vba ba 0 pwl(0 1.8 0.1n 1.8 0.26667n 0)
vbsleep bsleep 0 0
vbsleepb bsleepb 0 1.8
cbx bx 0 5f

* lbd_buf_1, CLK falls together with A
xwith wclk wa wsleep wsleepb 0 0 wvdd wvdd wx lbd_buf_1
vwvdd wvdd 0 1.8
vwclk wclk 0 pwl(0 1.8 1n 1.8 1.16667n 0)
vwa wa 0 pwl(0 1.8 1n 1.8 1.16667n 0)
vwsleep wsleep 0 0
vwsleepb wsleepb 0 1.8
cwx wx 0 5f

* lbd_buf_1 held with CLK and A low, the state that the CLK fall ends in
xlow lclk la lsleep lsleepb 0 0 lvdd lvdd lx lbd_buf_1
vlvdd lvdd 0 1.8
vlclk lclk 0 0
vla la 0 0
vlsleep lsleep 0 0
vlsleepb lsleepb 0 1.8
clx lx 0 5f

* lbd_buf_1, A rises after CLK has risen
xrise rclk ra rsleep rsleepb 0 0 rvdd rvdd rx lbd_buf_1
vrvdd rvdd 0 1.8
vrclk rclk 0 pwl(0 0 0.1n 0 0.26667n 1.8)
vra ra 0 pwl(0 0 1n 0 1.16667n 1.8)
vrsleep rsleep 0 0
vrsleepb rsleepb 0 1.8
crx rx 0 5f

* lbd_buf_1 held with CLK and A high, the state that the A rise ends in
xhigh hclk ha hsleep hsleepb 0 0 hvdd hvdd hx lbd_buf_1
vhvdd hvdd 0 1.8
vhclk hclk 0 1.8
vha ha 0 1.8
vhsleep hsleep 0 0
vhsleepb hsleepb 0 1.8
chx hx 0 5f

.control
set num_threads=1
tran 1p 6.2n 0 2p
meas tran fbuf_clk_rise_delay trig v(fclk) val=0.9 rise=1 targ v(fx) val=0.9 td=0.9n rise=1
meas tran fbuf_clk_rise_slew trig v(fx) val=0.36 td=0.9n rise=1 targ v(fx) val=1.44 td=0.9n rise=1
meas tran buf_a_fall_delay trig v(da) val=0.9 fall=1 targ v(dx) val=0.9 td=0.7n fall=1
meas tran buf_a_fall_slew trig v(dx) val=1.44 td=0.7n fall=1 targ v(dx) val=0.36 td=0.7n fall=1
meas tran buf_clk_before_delay trig v(bclk) val=0.9 fall=1 targ v(bx) val=0.9 td=0.7n fall=1
meas tran buf_clk_before_slew trig v(bx) val=1.44 td=0.7n fall=1 targ v(bx) val=0.36 td=0.7n fall=1
meas tran buf_clk_before_charge integ i(vbvdd) from=1n to=6.16667n
meas tran buf_clk_with_delay trig v(wclk) val=0.9 fall=1 targ v(wx) val=0.9 td=0.7n fall=1
meas tran buf_clk_with_slew trig v(wx) val=1.44 td=0.7n fall=1 targ v(wx) val=0.36 td=0.7n fall=1
meas tran buf_clk_with_charge integ i(vwvdd) from=1n to=6.16667n
meas tran buf_low_leakage find i(vlvdd) at=6.16667n
meas tran buf_a_rise_charge integ i(vrvdd) from=1n to=6.16667n
meas tran buf_high_leakage find i(vhvdd) at=6.16667n
quit
.endc
.end
