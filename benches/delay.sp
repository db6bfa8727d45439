Evaluate and precharge delays of the domino buffers

* reference point: 0.1 ns transition between 20% and 80%, so each ramp is 0.1/0.6 ns, and 5 fF
.param ramp=0.1667n

* supplies and controls, awake
vpwr vpwr 0 {vdd}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}

* CLK rises at 1 ns and falls at 3 ns
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* the footed buffer's input is static and high
va a 0 {vdd}

* the footless buffer's input rises at 2 ns with CLK high and falls with CLK
vab ab 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* cells under test
xfbuf clk a sleep sleepb 0 0 vpwr vpwr xf lbd_fbuf_1
xbuf clk ab sleep sleepb 0 0 vpwr vpwr xb lbd_buf_1
cxf xf 0 5f
cxb xb 0 5f

.option gmin=1e-15
.tran 1p 5n

.control
set num_threads=1
run

* measure between 50% points
let supply = v(vpwr)[0]
let half = 0.5 * supply
meas tran t_eval_lbd_fbuf_1 trig v(clk) val=$&half rise=1 targ v(xf) val=$&half rise=1
meas tran t_pre_lbd_fbuf_1 trig v(clk) val=$&half fall=1 targ v(xf) val=$&half fall=1
meas tran t_eval_lbd_buf_1 trig v(ab) val=$&half rise=1 targ v(xb) val=$&half rise=1
meas tran t_pre_lbd_buf_1 trig v(clk) val=$&half fall=1 targ v(xb) val=$&half fall=1

* convert to ps and compare the two edges
let eval_lbd_fbuf_1 = 1e12 * t_eval_lbd_fbuf_1
let pre_lbd_fbuf_1 = 1e12 * t_pre_lbd_fbuf_1
let eval_lbd_buf_1 = 1e12 * t_eval_lbd_buf_1
let pre_lbd_buf_1 = 1e12 * t_pre_lbd_buf_1
let mismatch_lbd_fbuf_1 = 100 * abs(eval_lbd_fbuf_1 - pre_lbd_fbuf_1) / max(eval_lbd_fbuf_1, pre_lbd_fbuf_1)
let mismatch_lbd_buf_1 = 100 * abs(eval_lbd_buf_1 - pre_lbd_buf_1) / max(eval_lbd_buf_1, pre_lbd_buf_1)
print eval_lbd_fbuf_1 pre_lbd_fbuf_1 mismatch_lbd_fbuf_1
print eval_lbd_buf_1 pre_lbd_buf_1 mismatch_lbd_buf_1
.endc
.end
