Footed AND2 delays and noise margin against sizing
* Replace CORNER, VDD and TEMP (tt, 1.8, 25 is the reference point), then run ngspice -b from a
* folder whose .spiceinit holds set ngbehavior=hsa. ngspice expands $PDK_ROOT itself.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-15
.temp TEMP
.param vdd=VDD

* sizing: A and B fingers, foot and precharge fingers, finger widths and lengths in um
.param nev=4 wn=0.59 nft=7 wf=0.59 npre=14 wp=0.74 lpre=0.25 wk=0.84 lkeep=0.35 lks=0.25
.param wup=0.66 wdn=0.60 nsn=3

* diffusion strips: inner at L 0.15, inner at L 0.25, end
.param sl=0.33 sp=0.29 se=0.29
.func strips_a(w, s, inner, ends) {w*(s*inner+se*ends)}
.func strips_p(w, s, inner, ends) {2*s*inner+(2*se+w)*ends}

* The kit's models take PD with the gate edge in it (permod 1) and subtract W once per finger,
* so every PD below adds W to the strips' own edges. Without it an inner strip leaks nothing.

* A row, mid at both ends: mid | A | dyn | A | mid ...
.param evodd={nev-2*floor(nev/2)}
.param dyn_a_a={strips_a(wn, sl, floor(nev/2), evodd)}
.param dyn_a_p={strips_p(wn, sl, floor(nev/2), evodd)}
.param mid_a_a={strips_a(wn, sl, ceil(nev/2)-1, 2-evodd)}
.param mid_a_p={strips_p(wn, sl, ceil(nev/2)-1, 2-evodd)}

* foot and B in one row, sharing a foot strip: VGND | F | foot | F | VGND ... foot | B | mid | B | foot ...
.param ftodd={nft-2*floor(nft/2)}
.param mid_b_a={strips_a(wn, sl, floor(nev/2), 0)}
.param mid_b_p={strips_p(wn, sl, floor(nev/2), 0)}
.param foot_b_a={strips_a(wn, sl, ceil(nev/2), 1-evodd)}
.param foot_b_p={strips_p(wn, sl, ceil(nev/2), 1-evodd)}
.param foot_f_a={strips_a(wf, sl, floor(nft/2), 0)}
.param foot_f_p={strips_p(wf, sl, floor(nft/2), 0)}
.param gnd_f_a={strips_a(wf, sl, ceil(nft/2)-1, 2-ftodd)}
.param gnd_f_p={strips_p(wf, sl, ceil(nft/2)-1, 2-ftodd)}

* precharge over the stack: VPWR | P | dyn | P | VPWR ...; keeper apart: dyn | MKEEP | ks | MKS | VPWR
.param preodd={npre-2*floor(npre/2)}
.param dyn_p_a={strips_a(wp, sp, floor(npre/2), preodd)}
.param dyn_p_p={strips_p(wp, sp, floor(npre/2), preodd)}
.param pwr_p_a={strips_a(wp, sp, ceil(npre/2)-1, 2-preodd)}
.param pwr_p_p={strips_p(wp, sp, ceil(npre/2)-1, 2-preodd)}

* static inverter, four MUP and four MDN fingers: VPWR | MUP | X | MUP | VPWR ... and
* VGND | MSN | sn | MDN | X | MDN | sn | MDN | X | MDN | sn
.param snodd={nsn-2*floor(nsn/2)}
.param sn_a={strips_a(wdn, sl, floor(nsn/2)-1+snodd+2, 1-snodd+1)}
.param sn_p={strips_p(wdn, sl, floor(nsn/2)-1+snodd+2, 1-snodd+1)}
.param gnd_sn_a={strips_a(wdn, sl, ceil(nsn/2)-snodd, snodd)}
.param gnd_sn_p={strips_p(wdn, sl, ceil(nsn/2)-snodd, snodd)}

* Estimate the width: the inverter, the foot and B in one row and A apart under the precharge,
* then the keeper. The wiring on dyn, X and foot (3.2, 2.1 and 2.3 fF in the 26-site footed
* buffer's extraction) grows with it, because those nets run across the cell.
.param out_x={0.48*(nsn+3)+0.77} lvt_x={0.48*(nft+2*nev-2)+2.09}
.param pre_x={0.54*(npre-1)+0.83} keep_x={0.87+lks+lkeep}
.param sites={ceil((out_x+max(lvt_x, pre_x)+keep_x+2.3)/0.46)}
.param wire={sites/26}

* footed AND2 with dyn brought out
.subckt and2 CLK A B SLEEP SLEEP_B VGND VNB VPB VPWR X dyn
XPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W={wp} L={lpre} m={npre}
+ AD={dyn_p_a/npre} PD={dyn_p_p/npre+wp} AS={pwr_p_a/npre} PS={pwr_p_p/npre+wp}
XKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W={wk} L={lks}
+ AD={wk*sp/2} PD={sp+wk} AS={wk*se} PS={2*se+2*wk}
XKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt W={wk} L={lkeep}
+ AD={wk*se} PD={2*se+2*wk} AS={wk*sp/2} PS={sp+wk}
XEVALA dyn A mid VNB sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 m={nev}
+ AD={dyn_a_a/nev} PD={dyn_a_p/nev+wn} AS={mid_a_a/nev} PS={mid_a_p/nev+wn}
XEVALB mid B foot VNB sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 m={nev}
+ AD={mid_b_a/nev} PD={mid_b_p/nev+wn} AS={foot_b_a/nev} PS={foot_b_p/nev+wn}
XFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wf} L=0.15 m={nft}
+ AD={foot_f_a/nft} PD={foot_f_p/nft+wf} AS={gnd_f_a/nft} PS={gnd_f_p/nft+wf}
XUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 W={wup} L=0.15 m=4
+ AD={wup*sl/2} PD={sl+wup} AS={wup*(sl+2*se)/4} PS={(2*sl+4*se+2*wup)/4+wup}
XDN X dyn sn VNB sky130_fd_pr__nfet_01v8 W={wdn} L=0.15 m=4
+ AD={wdn*sl/2} PD={sl+wdn} AS={sn_a/4} PS={sn_p/4+wdn}
XSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W={wdn} L=0.15 m={nsn}
+ AD=0 PD=0 AS={gnd_sn_a/nsn} PS={gnd_sn_p/nsn+wdn}
Cdyn dyn VGND {3.2f*wire}
Cx X VGND {2.1f*wire}
Cfoot foot VGND {2.3f*wire}
.ends

* cell width in sites, readable in .control
vsites sites 0 {sites}

* supplies, awake
vpwr vpwr 0 {vdd}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}

* delays: ramps of 0.1 ns from 20% to 80%, 5 fF; CLK rises at 1 ns and falls at 3 ns
.param ramp=0.1667n
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
vdata data 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* from CLK with A and B high, from A with B high, from B with A high
xclk clk vpwr vpwr sleep sleepb 0 0 vpwr vpwr xclk dyn_clk and2
xa clk data vpwr sleep sleepb 0 0 vpwr vpwr xa dyn_a and2
xb clk vpwr data sleep sleepb 0 0 vpwr vpwr xb dyn_b and2
cclk xclk 0 5f
ca xa 0 5f
cb xb 0 5f

* noise margin: CLK high after a precharge, then one input ramps slowly with the other high
vclknoise clknoise 0 pwl(0 0 5n 0 {5n+ramp} {vdd})
vnoise noise 0 pwl(0 0 20n 0 2020n {vdd})
xna clknoise noise vpwr sleep sleepb 0 0 vpwr vpwr xna dyn_na and2
xnb clknoise vpwr noise sleep sleepb 0 0 vpwr vpwr xnb dyn_nb and2
cna xna 0 5f
cnb xnb 0 5f

.control
set num_threads=1

* sizings, one column each: A and B fingers (0-3), foot fingers (4-6), precharge fingers (7-10),
* keeper L (11-12), MUP (13), MDN and MSN (14-16), chosen (17)
compose evaluate  values 2    3    5    6    4    4    4    4    4    4    4    4    4    4    4    4    4    4
compose foot      values 7    7    7    7    3    5    9    7    7    7    7    7    7    7    7    7    7    7
compose precharge values 14   14   14   14   14   14   14   4    8    12   16   14   14   14   14   14   14   14
compose keeper_l  values 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.5  1.0  0.35 0.35 0.35 0.35 0.35
compose pullup    values 0.66 0.66 0.66 0.66 0.66 0.66 0.66 0.66 0.66 0.66 0.66 0.66 0.66 0.5  0.66 0.66 0.66 0.66
compose pulldown  values 0.60 0.60 0.60 0.60 0.60 0.60 0.60 0.60 0.60 0.60 0.60 0.60 0.60 0.60 0.42 0.60 0.60 0.60
compose sleepn    values 3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    2    4    3

let index = 0
while index < length(evaluate)

  * load one sizing
  let value = evaluate[index]
  alterparam nev = $&value
  let value = foot[index]
  alterparam nft = $&value
  let value = precharge[index]
  alterparam npre = $&value
  let value = pullup[index]
  alterparam wup = $&value
  let value = pulldown[index]
  alterparam wdn = $&value
  let value = sleepn[index]
  alterparam nsn = $&value
  let value = keeper_l[index]
  alterparam lkeep = $&value
  reset

  * measure every evaluate edge and the precharge between 50% points
  tran 1p 5n
  let half = 0.5 * v(vpwr)[0]
  meas tran t_clk trig v(clk) val=$&half rise=1 targ v(xclk) val=$&half rise=1
  meas tran t_a trig v(data) val=$&half rise=1 targ v(xa) val=$&half rise=1
  meas tran t_b trig v(data) val=$&half rise=1 targ v(xb) val=$&half rise=1
  meas tran t_pre trig v(clk) val=$&half fall=1 targ v(xclk) val=$&half fall=1
  let eclk = 1e12 * t_clk
  let ea = 1e12 * t_a
  let eb = 1e12 * t_b
  let eval = max(eclk, max(ea, eb))
  let pre = 1e12 * t_pre
  let mismatch = 100 * abs(eval - pre) / max(eval, pre)
  set delays = "clk_ps $&eclk a_ps $&ea b_ps $&eb pre_ps $&pre mismatch $&mismatch"

  * find the input level that lifts X to 10% of the supply, the lower of A and B
  tran 0.2n 2030n 0 1n
  let low = 0.1 * v(vpwr)[0]
  meas tran v_na find v(noise) when v(xna)=$&low rise=1
  meas tran v_nb find v(noise) when v(xnb)=$&low rise=1
  let margin = 100 * min(v_na, v_nb) / v(vpwr)[0]

  * print one row
  let n1 = evaluate[index]
  let n2 = foot[index]
  let n3 = precharge[index]
  let n4 = pullup[index]
  let n5 = pulldown[index]
  let n6 = sleepn[index]
  let n7 = keeper_l[index]
  let width = v(sites)[0]
  echo "and2 $&index: evaluate $&n1 foot $&n2 pre $&n3 keeper L $&n7 up $&n4 dn $&n5 sn $&n6 sites $&width"
  echo "and2 $&index: $delays nm $&margin"
  let index = index + 1
end
.endc
.end
