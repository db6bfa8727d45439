Rise and fall delays of the kit's buf_1

* models and the kit's own netlist of the cell
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* reference point: 0.1 ns between 20% and 80%, so each ramp is 0.1/0.6 ns, and 5 fF
.param vdd=1.8
.param ramp=0.1667n
.temp 25

* supplies
vpwr vpwr 0 {vdd}

* A rises at 1 ns and falls at 3 ns
va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* cell under test
xbuf a 0 0 vpwr vpwr x sky130_fd_sc_hd__buf_1
cx x 0 5f

.option gmin=1e-15
.tran 1p 5n

.control
set num_threads=1
run

* measure between 50% points
let half = 0.5 * v(vpwr)[0]
meas tran t_rise trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran t_fall trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1

* convert to ps
let kit_sim_rise_buf_1 = 1e12 * t_rise
let kit_sim_fall_buf_1 = 1e12 * t_fall
print kit_sim_rise_buf_1 kit_sim_fall_buf_1
.endc
.end
