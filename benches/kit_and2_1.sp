Rise and fall delays of the kit's and2_1

* models and the kit's own netlist of the cell
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* reference point: 0.1 ns between 20% and 80%, so each ramp is 0.1/0.6 ns, and 5 fF
.param vdd=1.8
.param ramp=0.1667n
.temp 25

* supplies
vpwr vpwr 0 {vdd}

* the input under test rises at 1 ns and falls at 3 ns, the other is high
vin in 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* cells under test, from A and from B
xa in vpwr 0 0 vpwr vpwr xa sky130_fd_sc_hd__and2_1
xb vpwr in 0 0 vpwr vpwr xb sky130_fd_sc_hd__and2_1
cxa xa 0 5f
cxb xb 0 5f

.option gmin=1e-15
.tran 1p 5n

.control
set num_threads=1
run

* measure between 50% points
let half = 0.5 * v(vpwr)[0]
meas tran t_rise_a trig v(in) val=$&half rise=1 targ v(xa) val=$&half rise=1
meas tran t_fall_a trig v(in) val=$&half fall=1 targ v(xa) val=$&half fall=1
meas tran t_rise_b trig v(in) val=$&half rise=1 targ v(xb) val=$&half rise=1
meas tran t_fall_b trig v(in) val=$&half fall=1 targ v(xb) val=$&half fall=1

* take the slower input of each edge, in ps
let kit_sim_rise_and2_1 = 1e12 * max(t_rise_a, t_rise_b)
let kit_sim_fall_and2_1 = 1e12 * max(t_fall_a, t_fall_b)
print kit_sim_rise_and2_1 kit_sim_fall_and2_1
.endc
.end
