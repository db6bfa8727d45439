Sleep row of lbd_and2_1 with both inputs low

* settling time, where the run ends and the levels are read
.param tsettle=5m

* supplies and controls
vpwr vpwr 0 {vdd}
va a 0 0
vb b 0 0

* precharge with CLK low, then CLK rises at 2 ns with A and B low
vclk clk 0 pwl(0 0 2n 0 2.1n {vdd})

* sleep at 5 ns
vsleep sleep 0 pwl(0 0 5n 0 5.1n {vdd})
vsleepb sleep_b 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* cell under test
xdut clk a b sleep sleep_b 0 0 vpwr vpwr x lbd_and2_1

* Tighten chgtol and abstol, because dyn holds a few fC and leaks a few pA, under the defaults of
* 1e-14 C and 1e-12 A, which let the step outgrow the fall.
.option gmin=1e-15 chgtol=1e-18 abstol=1e-15
.tran 10p {tsettle} 0 2u

.control
set num_threads=1
run

* levels at the settling time, the last point of the run
let supply = v(vpwr)[0]
let half = 0.5 * supply
let level = 0.1 * supply
let last = length(time) - 1
let sleep_dyn_lbd_and2_1 = 100 * v(xdut.dyn)[last] / supply
let sleep_x_lbd_and2_1 = 100 * v(x)[last] / supply
print sleep_dyn_lbd_and2_1
print sleep_x_lbd_and2_1

* Measure the settling in us from the SLEEP edge, and let no other line use it, because the
* two-device stack may never pull dyn below 10% of VDD and the levels must still be judged.
meas tran sleep_edge when v(sleep)=$&half rise=1
let after = 1e6 * (time - sleep_edge)
meas tran sleep_settle_lbd_and2_1 find after when v(xdut.dyn)=$&level fall=1
.endc
.end
