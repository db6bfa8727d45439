Review case 5, footless cells whose pull-down is held on while CLK is low
* Drawn buffer sizes and junctions from cells.spice, tt at 25 C, 1.8 V.
* lbd_buf_1 with A tied high, and the P half of lbd_black_1 with PH and PL
* tied high, each on its own supply so that its current can be read.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.option gmin=1e-15
.temp 25

.param vdd=1.8
.csparam vdd={vdd}
.param clock=0

* Shared inputs
vclk clk 0 {clock}
vhigh high 0 {vdd}
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}

* Cells with the pull-down tied on
vbuf vpwr_buf 0 {vdd}
xbuf clk high sleep sleep_b 0 0 vpwr_buf vpwr_buf x_buf lbd_buf_1
vstack vpwr_stack 0 {vdd}
xstack clk high high sleep sleep_b 0 0 vpwr_stack vpwr_stack p_stack stack2_footless

* The same cells with their inputs low, for the leakage they should have
vbuf_low vpwr_buf_low 0 {vdd}
xbuf_low clk 0 sleep sleep_b 0 0 vpwr_buf_low vpwr_buf_low x_buf_low lbd_buf_1
vstack_low vpwr_stack_low 0 {vdd}
xstack_low clk 0 0 sleep sleep_b 0 0 vpwr_stack_low vpwr_stack_low p_stack_low stack2_footless

* Precharge device of lbd_buf_1 alone with its drain grounded, its saturation current
vsat sat 0 {vdd}
XSAT 0 0 sat sat sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=5 ad=0.1218 as=0.1462 pd=1.13 ps=1.356

.control
set num_threads=1
set rndseed=1

* Hold CLK low, as in precharge
op
let i_buf = -1e6 * i(vbuf)
let i_stack = -1e6 * i(vstack)
let i_buf_low = -1e9 * i(vbuf_low)
let i_stack_low = -1e9 * i(vstack_low)
let i_sat = -1e6 * i(vsat)
let dyn_buf = 100 * v(xbuf.dyn) / vdd
let dyn_stack = 100 * v(xstack.dyn) / vdd
let out_buf = 100 * v(x_buf) / vdd
let out_stack = 100 * v(p_stack) / vdd
let eight = 8 * i_stack
let power = 8 * i_stack * vdd / 2
echo "i_clock_low_buf_ua = $&i_buf"
echo "i_clock_low_stack_ua = $&i_stack"
echo "i_clock_low_buf_inputs_low_na = $&i_buf_low"
echo "i_clock_low_stack_inputs_low_na = $&i_stack_low"
echo "i_precharge_saturation_ua = $&i_sat"
echo "dyn_clock_low_buf_pct = $&dyn_buf"
echo "dyn_clock_low_stack_pct = $&dyn_stack"
echo "x_clock_low_buf_pct = $&out_buf"
echo "p_clock_low_stack_pct = $&out_stack"
echo "i_clock_low_eight_bits_ua = $&eight"
echo "p_eight_bits_half_duty_uw = $&power"

* Hold CLK high, as in evaluate
let high = vdd
alterparam clock=$&high
reset
op
let i_stack_high = -1e9 * i(vstack)
echo "i_clock_high_stack_na = $&i_stack_high"
.endc
.end
