Evaluate and precharge delays of the domino cells

* reference point: 0.1 ns transition between 20% and 80%, so each ramp is 0.1/0.6 ns, and 5 fF
.param ramp=0.1667n

* supplies and controls, awake
vpwr vpwr 0 {vdd}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}

* CLK rises at 1 ns and falls at 3 ns
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* static data levels
vhigh high 0 {vdd}
vlow low 0 0

* a data input that rises at 2 ns with CLK high and stays high through the precharge
vlate late 0 pwl(0 0 2n 0 {2n+ramp} {vdd})

* the footless buffer's input rises at 2 ns with CLK high and falls with CLK
vab ab 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* buffers
xfbuf clk high sleep sleepb 0 0 vpwr vpwr xf lbd_fbuf_1
xbuf clk ab sleep sleepb 0 0 vpwr vpwr xb lbd_buf_1
cxf xf 0 5f
cxb xb 0 5f

* lbd_and2_1 from CLK with both inputs high, then from A and from B with the other high
xand2_clk clk high high sleep sleepb 0 0 vpwr vpwr x_and2_clk lbd_and2_1
xand2_a clk late high sleep sleepb 0 0 vpwr vpwr x_and2_a lbd_and2_1
xand2_b clk high late sleep sleepb 0 0 vpwr vpwr x_and2_b lbd_and2_1
cand2_clk x_and2_clk 0 5f
cand2_a x_and2_a 0 5f
cand2_b x_and2_b 0 5f

* lbd_black_1 from CLK, once through GH alone and once through PH and GL with PL high
xblack_clkgh clk high low low low sleep sleepb 0 0 vpwr vpwr g_clkgh p_clkgh lbd_black_1
xblack_clkpg clk low high high high sleep sleepb 0 0 vpwr vpwr g_clkpg p_clkpg lbd_black_1

* GH with PH high, then with GL high. Whichever of the two sits at the top of its stack
* joins the stack's inner node to the dynamic node, and GH must discharge that node too.
xblack_ghph clk late high low low sleep sleepb 0 0 vpwr vpwr g_ghph p_ghph lbd_black_1
xblack_ghgl clk late low high low sleep sleepb 0 0 vpwr vpwr g_ghgl p_ghgl lbd_black_1

* PH with GL and PL high, which raises both outputs
xblack_ph clk low late high high sleep sleepb 0 0 vpwr vpwr g_ph p_ph lbd_black_1

* GL with PH high, and PL with PH high
xblack_gl clk low high late low sleep sleepb 0 0 vpwr vpwr g_gl p_gl lbd_black_1
xblack_pl clk low high low late sleep sleepb 0 0 vpwr vpwr g_pl p_pl lbd_black_1

* G from CLK with GH, PH and GL high and PL low. P stays precharged, and the G precharge
* must also recharge the foot and both inner nodes through the on devices.
xblack_clkghphgl clk high high high low sleep sleepb 0 0 vpwr vpwr g_clkghphgl p_clkghphgl lbd_black_1

* loads of lbd_black_1
cblack_g_clkgh g_clkgh 0 5f
cblack_p_clkgh p_clkgh 0 5f
cblack_g_clkpg g_clkpg 0 5f
cblack_p_clkpg p_clkpg 0 5f
cblack_g_ghph g_ghph 0 5f
cblack_p_ghph p_ghph 0 5f
cblack_g_ghgl g_ghgl 0 5f
cblack_p_ghgl p_ghgl 0 5f
cblack_g_ph g_ph 0 5f
cblack_p_ph p_ph 0 5f
cblack_g_gl g_gl 0 5f
cblack_p_gl p_gl 0 5f
cblack_g_pl g_pl 0 5f
cblack_p_pl p_pl 0 5f
cblack_g_clkghphgl g_clkghphgl 0 5f
cblack_p_clkghphgl p_clkghphgl 0 5f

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

* lbd_and2_1, each evaluation and the precharge that follows it
meas tran t_eval_clk_lbd_and2_1 trig v(clk) val=$&half rise=1 targ v(x_and2_clk) val=$&half rise=1
meas tran t_eval_a_lbd_and2_1 trig v(late) val=$&half rise=1 targ v(x_and2_a) val=$&half rise=1
meas tran t_eval_b_lbd_and2_1 trig v(late) val=$&half rise=1 targ v(x_and2_b) val=$&half rise=1
meas tran t_pre_clk_lbd_and2_1 trig v(clk) val=$&half fall=1 targ v(x_and2_clk) val=$&half fall=1
meas tran t_pre_a_lbd_and2_1 trig v(clk) val=$&half fall=1 targ v(x_and2_a) val=$&half fall=1
meas tran t_pre_b_lbd_and2_1 trig v(clk) val=$&half fall=1 targ v(x_and2_b) val=$&half fall=1

* lbd_black_1 G, each evaluation and the precharge that follows it
meas tran t_eval_g_clkgh_lbd_black_1 trig v(clk) val=$&half rise=1 targ v(g_clkgh) val=$&half rise=1
meas tran t_eval_g_clkpg_lbd_black_1 trig v(clk) val=$&half rise=1 targ v(g_clkpg) val=$&half rise=1
meas tran t_eval_g_ghph_lbd_black_1 trig v(late) val=$&half rise=1 targ v(g_ghph) val=$&half rise=1
meas tran t_eval_g_ghgl_lbd_black_1 trig v(late) val=$&half rise=1 targ v(g_ghgl) val=$&half rise=1
meas tran t_eval_g_ph_lbd_black_1 trig v(late) val=$&half rise=1 targ v(g_ph) val=$&half rise=1
meas tran t_eval_g_gl_lbd_black_1 trig v(late) val=$&half rise=1 targ v(g_gl) val=$&half rise=1
meas tran t_eval_g_clkghphgl_lbd_black_1 trig v(clk) val=$&half rise=1 targ v(g_clkghphgl) val=$&half rise=1
meas tran t_pre_g_clkgh_lbd_black_1 trig v(clk) val=$&half fall=1 targ v(g_clkgh) val=$&half fall=1
meas tran t_pre_g_clkpg_lbd_black_1 trig v(clk) val=$&half fall=1 targ v(g_clkpg) val=$&half fall=1
meas tran t_pre_g_ghph_lbd_black_1 trig v(clk) val=$&half fall=1 targ v(g_ghph) val=$&half fall=1
meas tran t_pre_g_ghgl_lbd_black_1 trig v(clk) val=$&half fall=1 targ v(g_ghgl) val=$&half fall=1
meas tran t_pre_g_ph_lbd_black_1 trig v(clk) val=$&half fall=1 targ v(g_ph) val=$&half fall=1
meas tran t_pre_g_gl_lbd_black_1 trig v(clk) val=$&half fall=1 targ v(g_gl) val=$&half fall=1
meas tran t_pre_g_clkghphgl_lbd_black_1 trig v(clk) val=$&half fall=1 targ v(g_clkghphgl) val=$&half fall=1

* lbd_black_1 P
meas tran t_eval_p_clkpg_lbd_black_1 trig v(clk) val=$&half rise=1 targ v(p_clkpg) val=$&half rise=1
meas tran t_eval_p_ph_lbd_black_1 trig v(late) val=$&half rise=1 targ v(p_ph) val=$&half rise=1
meas tran t_eval_p_pl_lbd_black_1 trig v(late) val=$&half rise=1 targ v(p_pl) val=$&half rise=1
meas tran t_pre_p_clkpg_lbd_black_1 trig v(clk) val=$&half fall=1 targ v(p_clkpg) val=$&half fall=1
meas tran t_pre_p_ph_lbd_black_1 trig v(clk) val=$&half fall=1 targ v(p_ph) val=$&half fall=1
meas tran t_pre_p_pl_lbd_black_1 trig v(clk) val=$&half fall=1 targ v(p_pl) val=$&half fall=1

* convert the buffers' delays to ps and compare the two edges
let eval_lbd_fbuf_1 = 1e12 * t_eval_lbd_fbuf_1
let pre_lbd_fbuf_1 = 1e12 * t_pre_lbd_fbuf_1
let eval_lbd_buf_1 = 1e12 * t_eval_lbd_buf_1
let pre_lbd_buf_1 = 1e12 * t_pre_lbd_buf_1
let mismatch_lbd_fbuf_1 = 100 * abs(eval_lbd_fbuf_1 - pre_lbd_fbuf_1) / max(eval_lbd_fbuf_1, pre_lbd_fbuf_1)
let mismatch_lbd_buf_1 = 100 * abs(eval_lbd_buf_1 - pre_lbd_buf_1) / max(eval_lbd_buf_1, pre_lbd_buf_1)
print eval_lbd_fbuf_1 pre_lbd_fbuf_1 mismatch_lbd_fbuf_1
print eval_lbd_buf_1 pre_lbd_buf_1 mismatch_lbd_buf_1

* take the slowest evaluation and the slowest precharge of lbd_and2_1
let eval_lbd_and2_1 = 1e12 * max(max(t_eval_clk_lbd_and2_1, t_eval_a_lbd_and2_1), t_eval_b_lbd_and2_1)
let pre_lbd_and2_1 = 1e12 * max(max(t_pre_clk_lbd_and2_1, t_pre_a_lbd_and2_1), t_pre_b_lbd_and2_1)
let mismatch_lbd_and2_1 = 100 * abs(eval_lbd_and2_1 - pre_lbd_and2_1) / max(eval_lbd_and2_1, pre_lbd_and2_1)
print eval_lbd_and2_1 pre_lbd_and2_1 mismatch_lbd_and2_1

* take the slowest of each output of lbd_black_1, then of the cell
let eval_g_clk = max(max(t_eval_g_clkgh_lbd_black_1, t_eval_g_clkpg_lbd_black_1), t_eval_g_clkghphgl_lbd_black_1)
let eval_g_gh = max(t_eval_g_ghph_lbd_black_1, t_eval_g_ghgl_lbd_black_1)
let eval_g_stack = max(t_eval_g_ph_lbd_black_1, t_eval_g_gl_lbd_black_1)
let eval_g_lbd_black_1 = 1e12 * max(max(eval_g_clk, eval_g_gh), eval_g_stack)
let pre_g_clk = max(max(t_pre_g_clkgh_lbd_black_1, t_pre_g_clkpg_lbd_black_1), t_pre_g_clkghphgl_lbd_black_1)
let pre_g_gh = max(t_pre_g_ghph_lbd_black_1, t_pre_g_ghgl_lbd_black_1)
let pre_g_stack = max(t_pre_g_ph_lbd_black_1, t_pre_g_gl_lbd_black_1)
let pre_g_lbd_black_1 = 1e12 * max(max(pre_g_clk, pre_g_gh), pre_g_stack)
let eval_p_lbd_black_1 = 1e12 * max(max(t_eval_p_clkpg_lbd_black_1, t_eval_p_ph_lbd_black_1), t_eval_p_pl_lbd_black_1)
let pre_p_lbd_black_1 = 1e12 * max(max(t_pre_p_clkpg_lbd_black_1, t_pre_p_ph_lbd_black_1), t_pre_p_pl_lbd_black_1)
let eval_lbd_black_1 = max(eval_g_lbd_black_1, eval_p_lbd_black_1)
let pre_lbd_black_1 = max(pre_g_lbd_black_1, pre_p_lbd_black_1)
let mismatch_lbd_black_1 = 100 * abs(eval_lbd_black_1 - pre_lbd_black_1) / max(eval_lbd_black_1, pre_lbd_black_1)
print eval_g_lbd_black_1 pre_g_lbd_black_1 eval_p_lbd_black_1 pre_p_lbd_black_1
print eval_lbd_black_1 pre_lbd_black_1 mismatch_lbd_black_1
.endc
.end
