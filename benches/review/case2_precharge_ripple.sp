Review case 2, precharge rippling down a footless chain
* Drawn buffer sizes and junctions from cells.spice, tt at 25 C, 1.8 V,
* input transition 0.1 ns. The chain stands for the path of the issue:
* the entry buffer, then six footless levels (P, carry-in, three prefix
* levels and the final level), each modelled by lbd_buf_1.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.option gmin=1e-15
.temp 25

.param vdd=1.8
.csparam vdd={vdd}
* Full-swing ramp for a 20% to 80% transition of 0.1 ns
.param ramp={0.1n/0.6}
.param rise=1n
.param fall=4n
.param low=2n
.param rise2={fall+low}
.csparam ramp={ramp}
.csparam fall={fall}

* Supplies and clock, with the second evaluate after the low phase
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}
vclk clk 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0 {rise2} 0 {rise2+ramp} {vdd})

* Vector 3 on the entry input, then vector 1 from the CLK fall
vin in 0 pwl(0 {vdd} {fall} {vdd} {fall+ramp} 0)

* Chain of seven levels
xentry clk in sleep sleep_b vgnd vgnd vpwr vpwr x1 lbd_fbuf_1
x2 clk x1 sleep sleep_b vgnd vgnd vpwr vpwr x2 lbd_buf_1
x3 clk x2 sleep sleep_b vgnd vgnd vpwr vpwr x3 lbd_buf_1
x4 clk x3 sleep sleep_b vgnd vgnd vpwr vpwr x4 lbd_buf_1
x5 clk x4 sleep sleep_b vgnd vgnd vpwr vpwr x5 lbd_buf_1
x6 clk x5 sleep sleep_b vgnd vgnd vpwr vpwr x6 lbd_buf_1
x7 clk x6 sleep sleep_b vgnd vgnd vpwr vpwr x7 lbd_buf_1
cload x7 0 5f

* Lone footless buffer with A falling together with CLK, as Liberty measures it
vlone lone 0 pwl(0 0 {rise+ramp} 0 {rise+2*ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
xlone clk lone sleep sleep_b vgnd vgnd vpwr vpwr xl lbd_buf_1
cl xl 0 5f

* Lone footless buffer with A falling 1 ns into the low phase
vlate late 0 pwl(0 0 {rise+ramp} 0 {rise+2*ramp} {vdd} {fall+1n} {vdd} {fall+1n+ramp} 0)
xlate clk late sleep sleep_b vgnd vgnd vpwr vpwr xt lbd_buf_1
ct xt 0 5f

.control
set num_threads=1
set rndseed=1
let half = vdd / 2
let limit = 0.1 * vdd

* Measure the ripple with a long low phase
tran 2p 9n
meas tran clock_fall when v(clk)=$&half fall=1
meas tran fall1 when v(x1)=$&half fall=1
meas tran fall2 when v(x2)=$&half fall=1
meas tran fall3 when v(x3)=$&half fall=1
meas tran fall4 when v(x4)=$&half fall=1
meas tran fall5 when v(x5)=$&half fall=1
meas tran fall6 when v(x6)=$&half fall=1
meas tran fall7 when v(x7)=$&half fall=1
meas tran lone_fall when v(xl)=$&half fall=1
meas tran late_in when v(late)=$&half fall=1
meas tran late_fall when v(xt)=$&half fall=1
let pre_fbuf = 1e12 * (fall1 - clock_fall)
let pre_buf = 1e12 * (lone_fall - clock_fall)
let follow_buf = 1e12 * (late_fall - late_in)
let chain_step = 1e12 * (fall7 - fall1) / 6
let ripple = 1e12 * (fall7 - clock_fall)
let ratio = ripple / pre_buf
echo "pre_fbuf_ps = $&pre_fbuf"
echo "pre_buf_ps = $&pre_buf"
echo "follow_buf_ps = $&follow_buf"
echo "chain_step_ps = $&chain_step"
echo "ripple_ps = $&ripple"
echo "ripple_over_pre_buf = $&ratio"
set pre_buf = "$&pre_buf"

* Find the shortest low phase, 50% to 50%, after which every level reads 0
* from the next CLK rise to 2 ns later. The brackets are checked first,
* then 12 halvings of 0.2 ns to 2 ns.
set good = 2e-9
set bad = 2e-10
set tries = ( $bad $good )
repeat 14
  if $#tries > 0
    set low = $tries[1]
    shift tries
  else
    let middle = ($good + $bad) / 2
    set low = "$&middle"
  end
  alterparam low=$low
  reset
  tran 2p 9n
  let from = $low + fall + ramp / 2
  let to = from + 2e-9
  let worst = 0
  foreach node x1 x2 x3 x4 x5 x6 x7
    meas tran peak max v($node) from=$&from to=$&to
    let worst = max(worst, peak)
  end
  let worst_pct = 100 * worst / vdd
  echo "low $low worst $&worst_pct"
  if $low = $bad
    if worst < limit
      echo "error: a 200 ps low phase already precharges the chain"
    end
  else
    if $low = $good
      if worst > limit
        echo "error: a 2 ns low phase leaves a level discharged"
      end
    else
      if worst > limit
        set bad = $low
      else
        set good = $low
      end
    end
  end
end
let shortest = 1e12 * $good
let ratio = shortest / $pre_buf
echo "low_min_ps = $&shortest"
echo "low_min_over_pre_buf = $&ratio"

* Run the low phase of three cell delays as Liberty would time it
let short = 3e-12 * $pre_buf
set short = "$&short"
alterparam low=$short
reset
tran 2p 9n
let at = $short + fall + ramp / 2 + 2e-9
meas tran x7_end find v(x7) at=$&at
let short_ps = 1e12 * $short
let x7_pct = 100 * x7_end / vdd
echo "short_low_ps = $&short_ps"
echo "x7_after_short_low_pct = $&x7_pct"
.endc
.end
