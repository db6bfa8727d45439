Input noise margin of the domino cells

* supplies and controls, awake with CLK high after one precharge
vpwr vpwr 0 {vdd}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vclk clk 0 pwl(0 0 5n 0 5.2n {vdd})

* the data input under test ramps slowly from 0 to VDD, the others are static
va a 0 pwl(0 0 20n 0 2020n {vdd})
vhigh high 0 {vdd}
vlow low 0 0

* buffers
xfbuf clk a sleep sleepb 0 0 vpwr vpwr xf lbd_fbuf_1
xbuf clk a sleep sleepb 0 0 vpwr vpwr xb lbd_buf_1
cxf xf 0 5f
cxb xb 0 5f

* lbd_and2_1, each input with the other high
xand2_a clk a high sleep sleepb 0 0 vpwr vpwr x_and2_a lbd_and2_1
xand2_b clk high a sleep sleepb 0 0 vpwr vpwr x_and2_b lbd_and2_1
cand2_a x_and2_a 0 5f
cand2_b x_and2_b 0 5f

* lbd_black_1 G: GH alone, PH with GL high, GL with PH high
xblack_gh clk a low low low sleep sleepb 0 0 vpwr vpwr g_gh p_gh lbd_black_1
xblack_ph_g clk low a high low sleep sleepb 0 0 vpwr vpwr g_ph p_ph_g lbd_black_1
xblack_gl clk low high a low sleep sleepb 0 0 vpwr vpwr g_gl p_gl lbd_black_1

* lbd_black_1 P: PH with PL high, PL with PH high
xblack_ph_p clk low a low high sleep sleepb 0 0 vpwr vpwr g_ph_p p_ph lbd_black_1
xblack_pl clk low high low a sleep sleepb 0 0 vpwr vpwr g_pl p_pl lbd_black_1
cblack_g_gh g_gh 0 5f
cblack_p_gh p_gh 0 5f
cblack_g_ph g_ph 0 5f
cblack_p_ph_g p_ph_g 0 5f
cblack_g_gl g_gl 0 5f
cblack_p_gl p_gl 0 5f
cblack_g_ph_p g_ph_p 0 5f
cblack_p_ph p_ph 0 5f
cblack_g_pl g_pl 0 5f
cblack_p_pl p_pl 0 5f

.option gmin=1e-15
.tran 0.2n 2030n 0 1n

.control
set num_threads=1
run

* find the input level where each output reaches 10% of VDD
let supply = v(vpwr)[0]
let trip = 0.1 * supply
meas tran vin_lbd_fbuf_1 find v(a) when v(xf)=$&trip rise=1
meas tran vin_lbd_buf_1 find v(a) when v(xb)=$&trip rise=1
meas tran vin_a_lbd_and2_1 find v(a) when v(x_and2_a)=$&trip rise=1
meas tran vin_b_lbd_and2_1 find v(a) when v(x_and2_b)=$&trip rise=1
meas tran vin_g_gh_lbd_black_1 find v(a) when v(g_gh)=$&trip rise=1
meas tran vin_g_ph_lbd_black_1 find v(a) when v(g_ph)=$&trip rise=1
meas tran vin_g_gl_lbd_black_1 find v(a) when v(g_gl)=$&trip rise=1
meas tran vin_p_ph_lbd_black_1 find v(a) when v(p_ph)=$&trip rise=1
meas tran vin_p_pl_lbd_black_1 find v(a) when v(p_pl)=$&trip rise=1
let nm_lbd_fbuf_1 = 100 * vin_lbd_fbuf_1 / supply
let nm_lbd_buf_1 = 100 * vin_lbd_buf_1 / supply
print nm_lbd_fbuf_1 nm_lbd_buf_1

* take the least over the data inputs, and over both outputs of lbd_black_1
let nm_lbd_and2_1 = 100 * min(vin_a_lbd_and2_1, vin_b_lbd_and2_1) / supply
let nm_g_lbd_black_1 = 100 * min(min(vin_g_gh_lbd_black_1, vin_g_ph_lbd_black_1), vin_g_gl_lbd_black_1) / supply
let nm_p_lbd_black_1 = 100 * min(vin_p_ph_lbd_black_1, vin_p_pl_lbd_black_1) / supply
let nm_lbd_black_1 = min(nm_g_lbd_black_1, nm_p_lbd_black_1)
print nm_lbd_and2_1
print nm_g_lbd_black_1 nm_p_lbd_black_1 nm_lbd_black_1
.endc
.end
