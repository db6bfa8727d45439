Footed buffer sleep budgets and settling against sizing
* Replace CORNER and VDD (tt 1.8, ss 1.6, ff 1.95, sf 1.8, fs 1.8), then run ngspice -b from a
* folder whose .spiceinit holds set ngbehavior=hsa. ngspice expands $PDK_ROOT itself.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-15
.temp 100
.param vdd=VDD

* sizing: fingers, finger widths and lengths in um
.param nev=3 nft=2 wn=0.59 npre=1 lpre=0.25 wp=0.84 lkeep=0.5 lks=0.25
.param nup=3 wup=0.66 ndn=2 wdn=0.65

* diffusion strips: inner lvt, inner other, end
.param sl=0.33 so=0.29 se=0.29
.func strips_a(w, s, inner, ends) {w*(s*inner+se*ends)}
.func strips_p(w, s, inner, ends) {2*s*inner+(2*se+w)*ends}

* The kit's models take PD with the gate edge in it (permod 1) and subtract W once per finger,
* so every PD below adds W to the strips' own edges. Without it an inner strip leaks nothing.

* lvt row: VGND | F | foot | F ... foot | E | dyn | E | foot ...
.param evodd={nev-2*floor(nev/2)} ftodd={nft-2*floor(nft/2)}
.param dyn_n_a={strips_a(wn, sl, ceil(nev/2)-evodd, evodd)}
.param dyn_n_p={strips_p(wn, sl, ceil(nev/2)-evodd, evodd)}
.param foot_e_a={strips_a(wn, sl, floor(nev/2)-1+evodd, 1-evodd)}
.param foot_e_p={strips_p(wn, sl, floor(nev/2)-1+evodd, 1-evodd)}
.param foot_f_a={strips_a(wn, sl, floor(nft/2)+ftodd, 1-ftodd)}
.param foot_f_p={strips_p(wn, sl, floor(nft/2)+ftodd, 1-ftodd)}
.param gnd_f_a={strips_a(wn, sl, floor(nft/2), ftodd)}
.param gnd_f_p={strips_p(wn, sl, floor(nft/2), ftodd)}

* hvt row: VPWR | MKS | ks | MKEEP | dyn | MPRE | VPWR | MPRE | dyn ...
.param preodd={npre-2*floor(npre/2)}
.param dyn_p_a={strips_a(wp, so, floor(npre/2)+preodd, 1-preodd)}
.param dyn_p_p={strips_p(wp, so, floor(npre/2)+preodd, 1-preodd)}
.param pwr_p_a={strips_a(wp, so, ceil(npre/2)-preodd, preodd)}
.param pwr_p_p={strips_p(wp, so, ceil(npre/2)-preodd, preodd)}

* static inverter: X | MUP | VPWR | MUP | X ... and X | MDN | sn | MSN | VGND | MSN | sn | MDN | X ...
.param upodd={nup-2*floor(nup/2)} dnodd={ndn-2*floor(ndn/2)}
.param x_up_a={strips_a(wup, so, floor(nup/2)-1+upodd, 2-upodd)}
.param x_up_p={strips_p(wup, so, floor(nup/2)-1+upodd, 2-upodd)}
.param pwr_up_a={strips_a(wup, so, ceil(nup/2)-upodd, upodd)}
.param pwr_up_p={strips_p(wup, so, ceil(nup/2)-upodd, upodd)}
.param x_dn_a={strips_a(wdn, so, floor(ndn/2)-1+dnodd, 2-dnodd)}
.param x_dn_p={strips_p(wdn, so, floor(ndn/2)-1+dnodd, 2-dnodd)}
.param gnd_dn_a={strips_a(wdn, so, ceil(ndn/2)-dnodd, dnodd)}
.param gnd_dn_p={strips_p(wdn, so, ceil(ndn/2)-dnodd, dnodd)}

* Estimate the width with the hvt chain over MDN and MSN and the lvt fingers under MUP. The
* probes' wiring (2 fF on dyn and 1 fF on X, for the 14-site cell) grows with it, because dyn
* and X run across the whole cell.
.param lvt_x={0.48*(nev+nft)+0.25} up_x={0.44*nup+0.29}
.param hvt_x={0.29*(3+npre)+lks+lkeep+npre*lpre} dnsn_x={0.88*ndn+0.29}
.param sites={ceil((max(hvt_x, dnsn_x)+max(lvt_x, up_x)+0.9)/0.46)}
.param wire={max(1, sites/14)}

* footed buffer with dyn brought out and its precharge, keeper and evaluate currents metered
.subckt fbuf CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X dyn
vpre pre dyn 0
vkeep keep dyn 0
vdown dyn down 0
XPRE pre CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W={wp} L={lpre} m={npre}
+ AD={dyn_p_a/npre} PD={dyn_p_p/npre+wp} AS={pwr_p_a/npre} PS={pwr_p_p/npre+wp}
XKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W={wp} L={lks}
+ AD={wp*so} PD={2*so+wp} AS={wp*se} PS={2*se+2*wp}
XKEEP keep X ks VPB sky130_fd_pr__pfet_01v8_hvt W={wp} L={lkeep} AD=0 PD=0 AS=0 PS=0
XEVAL down A foot VNB sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 m={nev}
+ AD={dyn_n_a/nev} PD={dyn_n_p/nev+wn} AS={foot_e_a/nev} PS={foot_e_p/nev+wn}
XFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 m={nft}
+ AD={foot_f_a/nft} PD={foot_f_p/nft+wn} AS={gnd_f_a/nft} PS={gnd_f_p/nft+wn}
XUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 W={wup} L=0.15 m={nup}
+ AD={x_up_a/nup} PD={x_up_p/nup+wup} AS={pwr_up_a/nup} PS={pwr_up_p/nup+wup}
XDN X dyn sn VNB sky130_fd_pr__nfet_01v8 W={wdn} L=0.15 m={ndn}
+ AD={x_dn_a/ndn} PD={x_dn_p/ndn+wdn} AS={wdn*so} PS={2*so+wdn}
XSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W={wdn} L=0.15 m={ndn}
+ AD=0 PD=0 AS={gnd_dn_a/ndn} PS={gnd_dn_p/ndn+wdn}
Cdyn dyn VGND {2f*wire}
Cx X VGND {1f*wire}
.ends

* cell width in sites, readable in .control
vsites sites 0 {sites}

* supplies, asleep with CLK high and A low
vpwr vpwr 0 {vdd}
vclk clk 0 {vdd}
va a 0 0
vsleep sleep 0 {vdd}
vsleepb sleepb 0 0

* trip point of the awake inverter
vawake awake 0 {vdd}
vtrip dyn_trip 0 0
xtrip clk a 0 awake 0 0 vpwr vpwr x_trip dyn_trip fbuf

* keeper on: dyn at the trip point, X low
von dyn_on 0 0
vxon x_on 0 0
xon clk a sleep sleepb 0 0 vpwr vpwr x_on dyn_on fbuf

* keeper off: dyn at 10% of the supply, X high
voff dyn_off 0 {0.1*vdd}
vxoff x_off 0 {vdd}
xoff clk a sleep sleepb 0 0 vpwr vpwr x_off dyn_off fbuf

* settling from a precharged node
xsettle clk a sleep sleepb 0 0 vpwr vpwr x_settle dyn_settle fbuf
csettle x_settle 0 5f
.ic v(dyn_settle)={vdd} v(x_settle)=0 v(xsettle.ks)={vdd}

.control
set num_threads=1

* sizings, one column each: evaluate fingers (0-6), foot fingers (7-9), precharge fingers and L
* (10-18), keeper L (19-21), PMOS sleep device L (22-23), MUP (24-27), MDN and MSN (28-30), mixed
compose evaluate  values 2    3    4    6    8    10   12   3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    5    8    12   4
compose foot      values 2    2    2    2    2    2    2    1    3    4    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    3    3    3    4    4
compose precharge values 1    1    1    1    1    1    1    1    1    1    2    3    4    6    8    1    1    3    3    1    1    1    1    1    1    1    1    1    1    1    1    3    3    1    3    3
compose pre_l     values 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.35 0.5  0.35 0.5  0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.35 0.25 0.25 0.25 0.25
compose keeper_l  values 0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.25 1    1.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  0.5  1    1    1
compose sleep_l   values 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.5  1    0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25
compose pullup    values 3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    1    2    4    5    3    3    3    3    3    3    3    3
compose pulldown  values 2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    1    3    4    3    3    2    2    2

let index = 0
while index < length(evaluate)

  * load one sizing
  let value = evaluate[index]
  alterparam nev = $&value
  let value = foot[index]
  alterparam nft = $&value
  let value = precharge[index]
  alterparam npre = $&value
  let value = pre_l[index]
  alterparam lpre = $&value
  let value = keeper_l[index]
  alterparam lkeep = $&value
  let value = sleep_l[index]
  alterparam lks = $&value
  let value = pullup[index]
  alterparam nup = $&value
  let value = pulldown[index]
  alterparam ndn = $&value
  reset

  * find the trip point and bias the keeper-on copy there
  let supply = @vpwr[dc]
  dc vtrip 0 $&supply 1m
  meas dc trip when v(x_trip)=v(dyn_trip)
  alter von dc = $&trip
  set trip = "$&trip"

  * split each copy's dyn current into pull-down and pull-ups, in pA
  op
  let on_down = 1e12 * i(v.xon.vdown)
  let on_pre = 1e12 * i(v.xon.vpre)
  let on_keep = 1e12 * i(v.xon.vkeep)
  let on_budget = on_down / (on_pre + on_keep)
  let off_down = 1e12 * i(v.xoff.vdown)
  let off_pre = 1e12 * i(v.xoff.vpre)
  let off_keep = 1e12 * i(v.xoff.vkeep)
  let off_budget = off_down / (off_pre + off_keep)
  set budgets = "trip $trip on $&on_down / ($&on_pre + $&on_keep) = $&on_budget off $&off_down / ($&off_pre + $&off_keep) = $&off_budget"

  * time the fall through 10% of the supply, -1 when it never crosses
  tran 1u 5m 0 5u uic
  let low = 0.1 * v(vpwr)[0]
  let settle = -1
  meas tran settle when v(dyn_settle)=$&low fall=1
  meas tran dyn_end find v(dyn_settle) at=5m
  meas tran x_end find v(x_settle) at=5m
  let settle_ms = settle * 1e3
  if settle < 0
    let settle_ms = -1
  end
  let end_mv = 1e3 * dyn_end
  let x_pct = 100 * x_end / v(vpwr)[0]

  * print one row
  let n1 = evaluate[index]
  let n2 = foot[index]
  let n3 = precharge[index]
  let n4 = pre_l[index]
  let n5 = keeper_l[index]
  let n6 = sleep_l[index]
  let n7 = pullup[index]
  let n8 = pulldown[index]
  let width = v(sites)[0]
  echo "fbuf $&index: eval $&n1 foot $&n2 pre $&n3 L $&n4 keeper L $&n5 ks L $&n6 up $&n7 dn $&n8 sites $&width"
  echo "fbuf $&index: $budgets settle_ms $&settle_ms end_mv $&end_mv x_end_pct $&x_pct"
  let index = index + 1
end
.endc
.end
