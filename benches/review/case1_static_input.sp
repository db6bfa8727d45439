Review case 1, static input of a footed cell changing during evaluate
* Drawn buffer sizes and junctions from cells.spice, tt at 25 C, 1.8 V,
* input transition 0.1 ns, load 5 fF.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.option gmin=1e-15
.temp 25

.param vdd=1.8
.csparam vdd={vdd}
* Full-swing ramp for a 20% to 80% transition of 0.1 ns
.param ramp={0.1n/0.6}
.param rise=2n
.param fall=5n
.param rise50={rise+ramp/2}
.param fall50={fall+ramp/2}

* Arrival of A against the CLK edge, 50% to 50%
.param setup_fbuf=0
.param setup_and2=0
.param hold_fbuf=0
.param hold_and2=0
.param late=200p

* Supplies and clock
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}
vclk clk 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)

* A falls after being high through precharge
va_setup_fbuf a_setup_fbuf 0 pwl(0 {vdd} {rise50+setup_fbuf-ramp/2} {vdd} {rise50+setup_fbuf+ramp/2} 0)
va_setup_and2 a_setup_and2 0 pwl(0 {vdd} {rise50+setup_and2-ramp/2} {vdd} {rise50+setup_and2+ramp/2} 0)
va_late a_late 0 pwl(0 {vdd} {rise50+late-ramp/2} {vdd} {rise50+late+ramp/2} 0)

* A rises near the end of evaluate
va_hold_fbuf a_hold_fbuf 0 pwl(0 0 {fall50+hold_fbuf-ramp/2} 0 {fall50+hold_fbuf+ramp/2} {vdd})
va_hold_and2 a_hold_and2 0 pwl(0 0 {fall50+hold_and2-ramp/2} 0 {fall50+hold_and2+ramp/2} {vdd})

* Cells under test, the two-device stack with B held high
xsetup_fbuf clk a_setup_fbuf sleep sleep_b vgnd vgnd vpwr vpwr x_setup_fbuf lbd_fbuf_1
xsetup_and2 clk a_setup_and2 vpwr sleep sleep_b vgnd vgnd vpwr vpwr x_setup_and2 stack2_footed
xlate_fbuf clk a_late sleep sleep_b vgnd vgnd vpwr vpwr x_late_fbuf lbd_fbuf_1
xlate_and2 clk a_late vpwr sleep sleep_b vgnd vgnd vpwr vpwr x_late_and2 stack2_footed
xhold_fbuf clk a_hold_fbuf sleep sleep_b vgnd vgnd vpwr vpwr x_hold_fbuf lbd_fbuf_1
xhold_and2 clk a_hold_and2 vpwr sleep sleep_b vgnd vgnd vpwr vpwr x_hold_and2 stack2_footed
c1 x_setup_fbuf 0 5f
c2 x_setup_and2 0 5f
c3 x_late_fbuf 0 5f
c4 x_late_and2 0 5f
c5 x_hold_fbuf 0 5f
c6 x_hold_and2 0 5f

.control
set num_threads=1
set rndseed=1
let limit = 0.1 * vdd

* Run the late fall of the issue, the other arrivals at the safe ends of their brackets
alterparam setup_fbuf=-300p
alterparam setup_and2=-300p
alterparam hold_fbuf=-300p
alterparam hold_and2=-300p
reset
tran 2p 7n
meas tran end_fbuf find v(x_late_fbuf) at=4.9n
meas tran end_and2 find v(x_late_and2) at=4.9n
let v1 = 100 * end_fbuf / vdd
let v2 = 100 * end_and2 / vdd
echo "late_fall_x_fbuf_pct = $&v1"
echo "late_fall_x_and2_pct = $&v2"

* Check the brackets: early falls and late rises are safe, the others are not
meas tran p1 max v(x_setup_fbuf) from=1n to=7n
meas tran p2 max v(x_setup_and2) from=1n to=7n
meas tran p3 max v(x_hold_fbuf) from=1n to=7n
meas tran p4 max v(x_hold_and2) from=1n to=7n
if p1 > limit | p2 > limit
  echo "error: an early fall already disturbs X"
end
if p3 < limit | p4 < limit
  echo "error: a rise 300 ps before CLK falls leaves X low"
end
alterparam setup_fbuf=300p
alterparam setup_and2=300p
alterparam hold_fbuf=300p
alterparam hold_and2=300p
reset
tran 2p 7n
meas tran p1 max v(x_setup_fbuf) from=1n to=7n
meas tran p2 max v(x_setup_and2) from=1n to=7n
meas tran p3 max v(x_hold_fbuf) from=1n to=7n
meas tran p4 max v(x_hold_and2) from=1n to=7n
if p1 < limit | p2 < limit
  echo "error: a fall 300 ps after CLK rises leaves X low"
end
if p3 > limit | p4 > limit
  echo "error: a rise 300 ps after CLK falls disturbs X"
end

* Bisect the four arrivals together, 14 halvings of 600 ps
set safe_setup_fbuf = -300e-12
set bad_setup_fbuf = 300e-12
set safe_setup_and2 = -300e-12
set bad_setup_and2 = 300e-12
set safe_hold_fbuf = 300e-12
set bad_hold_fbuf = -300e-12
set safe_hold_and2 = 300e-12
set bad_hold_and2 = -300e-12
repeat 14
  let m1 = ($safe_setup_fbuf + $bad_setup_fbuf) / 2
  let m2 = ($safe_setup_and2 + $bad_setup_and2) / 2
  let m3 = ($safe_hold_fbuf + $bad_hold_fbuf) / 2
  let m4 = ($safe_hold_and2 + $bad_hold_and2) / 2
  set m1 = "$&m1"
  set m2 = "$&m2"
  set m3 = "$&m3"
  set m4 = "$&m4"
  alterparam setup_fbuf=$m1
  alterparam setup_and2=$m2
  alterparam hold_fbuf=$m3
  alterparam hold_and2=$m4
  reset
  tran 2p 7n
  meas tran p1 max v(x_setup_fbuf) from=1n to=7n
  meas tran p2 max v(x_setup_and2) from=1n to=7n
  meas tran p3 max v(x_hold_fbuf) from=1n to=7n
  meas tran p4 max v(x_hold_and2) from=1n to=7n
  if p1 > limit
    set bad_setup_fbuf = $m1
  else
    set safe_setup_fbuf = $m1
  end
  if p2 > limit
    set bad_setup_and2 = $m2
  else
    set safe_setup_and2 = $m2
  end
  if p3 > limit
    set bad_hold_fbuf = $m3
  else
    set safe_hold_fbuf = $m3
  end
  if p4 > limit
    set bad_hold_and2 = $m4
  else
    set safe_hold_and2 = $m4
  end
end

* Report setup as time before CLK rises and hold as time after CLK falls
let v1 = -1e12 * $safe_setup_fbuf
let v2 = -1e12 * $safe_setup_and2
let v3 = 1e12 * $safe_hold_fbuf
let v4 = 1e12 * $safe_hold_and2
echo "setup_fbuf_ps = $&v1"
echo "setup_and2_ps = $&v2"
echo "hold_fbuf_ps = $&v3"
echo "hold_and2_ps = $&v4"

* Rerun 5 ps inside and outside each limit
foreach side -5e-12 5e-12
  let s1 = $safe_setup_fbuf + $side
  let s2 = $safe_setup_and2 + $side
  let s3 = $safe_hold_fbuf - $side
  let s4 = $safe_hold_and2 - $side
  set s1 = "$&s1"
  set s2 = "$&s2"
  set s3 = "$&s3"
  set s4 = "$&s4"
  alterparam setup_fbuf=$s1
  alterparam setup_and2=$s2
  alterparam hold_fbuf=$s3
  alterparam hold_and2=$s4
  reset
  tran 2p 7n
  meas tran p1 max v(x_setup_fbuf) from=1n to=7n
  meas tran p2 max v(x_setup_and2) from=1n to=7n
  meas tran p3 max v(x_hold_fbuf) from=1n to=7n
  meas tran p4 max v(x_hold_and2) from=1n to=7n
  if $side < 0
    set where = inside
  else
    set where = outside
  end
  let v1 = 100 * p1 / vdd
  let v2 = 100 * p2 / vdd
  let v3 = 100 * p3 / vdd
  let v4 = 100 * p4 / vdd
  echo "setup_fbuf_peak_pct_$where = $&v1"
  echo "setup_and2_peak_pct_$where = $&v2"
  echo "hold_fbuf_peak_pct_$where = $&v3"
  echo "hold_and2_peak_pct_$where = $&v4"
end
.endc
.end
