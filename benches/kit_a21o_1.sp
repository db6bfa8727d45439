Rise and fall delays of the kit's a21o_1

* models and the kit's own netlist of the cell
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* reference point: 0.1 ns between 20% and 80%, so each ramp is 0.1/0.6 ns, and 5 fF
.param vdd=1.8
.param ramp=0.1667n
.temp 25

* supplies
vpwr vpwr 0 {vdd}

* the input under test rises at 1 ns and falls at 3 ns
vin in 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* cells under test: A1 and A2 with the other A high and B1 low, B1 with both A low
xa1 in vpwr 0 0 0 vpwr vpwr xa1 sky130_fd_sc_hd__a21o_1
xa2 vpwr in 0 0 0 vpwr vpwr xa2 sky130_fd_sc_hd__a21o_1
xb1 0 0 in 0 0 vpwr vpwr xb1 sky130_fd_sc_hd__a21o_1
cxa1 xa1 0 5f
cxa2 xa2 0 5f
cxb1 xb1 0 5f

.option gmin=1e-15
.tran 1p 5n

.control
set num_threads=1
run

* measure between 50% points
let half = 0.5 * v(vpwr)[0]
meas tran t_rise_a1 trig v(in) val=$&half rise=1 targ v(xa1) val=$&half rise=1
meas tran t_fall_a1 trig v(in) val=$&half fall=1 targ v(xa1) val=$&half fall=1
meas tran t_rise_a2 trig v(in) val=$&half rise=1 targ v(xa2) val=$&half rise=1
meas tran t_fall_a2 trig v(in) val=$&half fall=1 targ v(xa2) val=$&half fall=1
meas tran t_rise_b1 trig v(in) val=$&half rise=1 targ v(xb1) val=$&half rise=1
meas tran t_fall_b1 trig v(in) val=$&half fall=1 targ v(xb1) val=$&half fall=1

* take the slowest input of each edge, in ps
let kit_sim_rise_a21o_1 = 1e12 * max(max(t_rise_a1, t_rise_a2), t_rise_b1)
let kit_sim_fall_a21o_1 = 1e12 * max(max(t_fall_a1, t_fall_a2), t_fall_b1)
print kit_sim_rise_a21o_1 kit_sim_fall_a21o_1
.endc
.end
