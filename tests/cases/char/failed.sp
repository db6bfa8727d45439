Measurements that ngspice cannot take
* The ramp stops at 1 V, so the delay target at 2 V is never reached and the leakage
* point lies past the end of the run. ngspice reports both as failed. It prints zero
* for the integral past the end of the run instead.
.option gmin=1e-15
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
set num_threads=1
tran 10p 2n
meas tran d_lbd_fbuf_1_clk_rise_3_3 trig v(a) val=0.5 rise=1 targ v(a) val=2 rise=1
meas tran s_lbd_fbuf_1_clk_rise_3_3 trig v(a) val=0.2 rise=1 targ v(a) val=0.8 rise=1
meas tran c_lbd_buf_1_cap2 integ i(v1) from=3n to=4n
meas tran q_lbd_buf_1_a_rise_3_3 integ i(v1) from=3n to=4n
meas tran l_lbd_fbuf_1_leak4 find i(v1) at=5n
quit
.endc
.end
