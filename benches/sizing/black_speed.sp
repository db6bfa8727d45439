Footed black cell delays and noise margin against sizing
* Replace CORNER, VDD and TEMP (tt, 1.8, 25 is the reference point), then run ngspice -b from a
* folder whose .spiceinit holds set ngbehavior=hsa. ngspice expands $PDK_ROOT itself.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-15
.temp TEMP
.param vdd=VDD

* sizing: fingers of each stack device (odd), GH fingers, foot fingers (one foot for both halves,
* counted as two groups), precharge fingers per half, keeper and PMOS sleep L, output stage
* fingers and widths, with one NMOS sleep device for both halves
.param nst=3 wst=0.59 ngh=2 nftg=2 nftp=2 wft=0.49 npre=2 wp=0.84 lpre=0.25 lkeep=0.35 lks=0.25
.param nup=2 wup=0.66 ndn=2 wdn=0.60 nsn=2

* diffusion strips: inner lvt, inner other, end
.param sl=0.33 so=0.29 se=0.29

* The kit's models take PD with the gate edge in it (permod 1) and subtract W once per finger,
* so every PD below adds W to the strips' own edges.

* evaluate row: dyn_p | PL | mid_p ... | PH | foot ... | PH | mid_g ... | GL | dyn_g, where each stack
* device has nst fingers and shares its inner end strip with its neighbour
.param st_dyn_a={wst*(se+sl*(nst-1)/2)/nst} st_dyn_p={(2*se+wst+2*sl*(nst-1)/2)/nst+wst}
.param st_mid_a={wst*sl*((nst+1)/2-0.5)/nst} st_mid_p={2*sl*((nst+1)/2-0.5)/nst+wst}
.param st_foot_a={wst*sl*((nst-1)/2+0.5)/nst} st_foot_p={2*sl*((nst-1)/2+0.5)/nst+wst}

* foot row of the G half: foot | GH | dyn_g | GH | foot | FT | VGND | FT | foot, gated from below;
* the P half has the foot fingers alone; every strip is inner but the two ends
.param gh_dyn_a={wft*sl*ngh/2/ngh} gh_dyn_p={2*sl*ngh/2/ngh+wft}
.param gh_foot_a={wft*(se+sl*(ngh/2-0.5))/ngh} gh_foot_p={(2*se+wft+2*sl*(ngh/2-0.5))/ngh+wft}
.param ft_a={wft*sl/2} ft_p={sl+wft}

* hvt row of each half: VPWR | MKS | ks | MKEEP | dyn | MPRE | VPWR | MPRE | dyn ...
.param preodd={npre-2*floor(npre/2)}
.param dyn_pre_a={wp*so*(floor(npre/2)+preodd-0.5+0.5*(1-preodd))/npre}
.param dyn_pre_p={(2*so*(floor(npre/2)+preodd-0.5)+(1-preodd)*(so+se+wp))/npre+wp}
.param pwr_pre_a={wp*so*(ceil(npre/2)-preodd+preodd)/npre}
.param pwr_pre_p={2*so*(ceil(npre/2))/npre+wp}

* static inverters: VPWR | MUP | X | MUP | VPWR over sn | MDN | X | MDN | sn, the NMOS sleep
* device between the two pull-downs
.param x_a={wdn*so} x_p={2*so+wdn}
.param xu_a={wup*so} xu_p={2*so+wup}

* Estimate the width from the rows: output stage and hvt chain of each half, then the evaluate row.
* The probes' wiring (2 fF on dyn and 1 fF on X, for the 14-site cell) grows with half the width,
* because each dynamic node and output runs across its own half.
.param sites={ceil((0.48*(2*ndn+nsn)+0.8 + 0.54*(2*npre+2)+1.28+0.6 + 0.48*4*nst+3)/0.46)}
.param wire={max(1, sites/28)}

* footed black cell with both dynamic nodes brought out
.subckt black CLK GH PH GL PL SLEEP SLEEP_B VGND VNB VPB VPWR G P dyn_g dyn_p
XPREG dyn_g CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W={wp} L={lpre} m={npre}
+ AD={dyn_pre_a} PD={dyn_pre_p} AS={pwr_pre_a} PS={pwr_pre_p}
XPREP dyn_p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W={wp} L={lpre} m={npre}
+ AD={dyn_pre_a} PD={dyn_pre_p} AS={pwr_pre_a} PS={pwr_pre_p}
XKSG ks_g SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W={wp} L={lks}
+ AD={wp*so/2} PD={so+wp} AS={wp*so/2} PS={so+wp}
XKSP ks_p SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W={wp} L={lks}
+ AD={wp*so/2} PD={so+wp} AS={wp*so/2} PS={so+wp}
XKEEPG dyn_g G ks_g VPB sky130_fd_pr__pfet_01v8_hvt W={wp} L={lkeep}
+ AD={wp*so/2} PD={so+wp} AS={wp*so/2} PS={so+wp}
XKEEPP dyn_p P ks_p VPB sky130_fd_pr__pfet_01v8_hvt W={wp} L={lkeep}
+ AD={wp*so/2} PD={so+wp} AS={wp*so/2} PS={so+wp}
XGL dyn_g GL mid_g VNB sky130_fd_pr__nfet_01v8_lvt W={wst} L=0.15 m={nst}
+ AD={st_dyn_a} PD={st_dyn_p} AS={st_mid_a} PS={st_mid_p}
XPHG mid_g PH foot VNB sky130_fd_pr__nfet_01v8_lvt W={wst} L=0.15 m={nst}
+ AD={st_mid_a} PD={st_mid_p} AS={st_foot_a} PS={st_foot_p}
XPL dyn_p PL mid_p VNB sky130_fd_pr__nfet_01v8_lvt W={wst} L=0.15 m={nst}
+ AD={st_dyn_a} PD={st_dyn_p} AS={st_mid_a} PS={st_mid_p}
XPHP mid_p PH foot VNB sky130_fd_pr__nfet_01v8_lvt W={wst} L=0.15 m={nst}
+ AD={st_mid_a} PD={st_mid_p} AS={st_foot_a} PS={st_foot_p}
XGH dyn_g GH foot VNB sky130_fd_pr__nfet_01v8_lvt W={wft} L=0.15 m={ngh}
+ AD={gh_dyn_a} PD={gh_dyn_p} AS={gh_foot_a} PS={gh_foot_p}
XFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wft} L=0.15 m={nftg+nftp}
+ AD={ft_a} PD={ft_p} AS={ft_a} PS={ft_p}
XUPG G dyn_g VPWR VPB sky130_fd_pr__pfet_01v8 W={wup} L=0.15 m={nup}
+ AD={xu_a} PD={xu_p} AS={xu_a} PS={xu_p}
XUPP P dyn_p VPWR VPB sky130_fd_pr__pfet_01v8 W={wup} L=0.15 m={nup}
+ AD={xu_a} PD={xu_p} AS={xu_a} PS={xu_p}
XDNG G dyn_g sn VNB sky130_fd_pr__nfet_01v8 W={wdn} L=0.15 m={ndn}
+ AD={x_a} PD={x_p} AS={x_a} PS={x_p}
XDNP P dyn_p sn VNB sky130_fd_pr__nfet_01v8 W={wdn} L=0.15 m={ndn}
+ AD={x_a} PD={x_p} AS={x_a} PS={x_p}
XSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W={wdn} L=0.15 m={nsn}
+ AD={x_a} PD={x_p} AS={x_a} PS={x_p}
Cdyng dyn_g VGND {2f*wire}
Cdynp dyn_p VGND {2f*wire}
Cg G VGND {1f*wire}
Cp P VGND {1f*wire}
Cfoot foot VGND {1f*wire}
.ends

* cell width in sites, readable in .control
vsites sites 0 {sites}

* supplies, awake
vpwr vpwr 0 {vdd}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}

* ramps of 0.1 ns from 20% to 80%: CLK rises at 1 ns and falls at 3 ns, data rises at 2 ns and
* falls with CLK; every output carries 5 fF
.param ramp=0.1667n
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
vd d 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
vhi hi 0 {vdd}

* GH alone; PH with GL and PL high; GL with PH high; PL with PH high; CLK with every stack on
xgh clk d 0 0 0 sleep sleepb 0 0 vpwr vpwr g1 p1 dg1 dp1 black
xph clk 0 d hi hi sleep sleepb 0 0 vpwr vpwr g2 p2 dg2 dp2 black
xgl clk 0 hi d 0 sleep sleepb 0 0 vpwr vpwr g3 p3 dg3 dp3 black
xpl clk 0 hi 0 d sleep sleepb 0 0 vpwr vpwr g4 p4 dg4 dp4 black
xck clk 0 hi hi hi sleep sleepb 0 0 vpwr vpwr g5 p5 dg5 dp5 black
xckh clk hi 0 0 0 sleep sleepb 0 0 vpwr vpwr g6 p6 dg6 dp6 black
c1 g1 0 5f
c2 g2 0 5f
c3 g3 0 5f
c4 g4 0 5f
c5 g5 0 5f
c6 g6 0 5f
c7 p1 0 5f
c8 p2 0 5f
c9 p3 0 5f
c10 p4 0 5f
c11 p5 0 5f
c12 p6 0 5f

* noise margin: CLK high after a precharge, then PH and PL ramp slowly with GL high
vclknoise clknoise 0 pwl(0 0 5n 0 {5n+ramp} {vdd})
vnoise noise 0 pwl(0 0 20n 0 2020n {vdd})
xnoise clknoise 0 noise hi noise sleep sleepb 0 0 vpwr vpwr gn pn dgn dpn black
cgn gn 0 5f
cpn pn 0 5f

.control
set num_threads=1

* sizings, one column each: stack fingers (0-2), GH and foot fingers (3-6), precharge (7-9),
* keeper L (10-11), output stage (12-15), NMOS sleep fingers (16-17), mixed (18-)
compose stack     values 3    1    5    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3    3
compose gh        values 2    2    2    4    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2
compose footg     values 2    2    2    2    4    2    4    2    2    2    2    2    2    2    2    2    2    2    4    4    4    4    4    6
compose footp     values 2    2    2    2    2    4    4    2    2    2    2    2    2    2    2    2    2    2    4    4    4    4    4    6
compose precharge values 2    2    2    2    2    2    2    1    3    4    2    2    2    2    2    2    2    2    5    6    7    7    8    7
compose keeper_l  values 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.25 0.5  0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35
compose pullup    values 2    2    2    2    2    2    2    2    2    2    2    2    1    3    2    2    2    2    2    2    2    2    2    2
compose pulldown  values 2    2    2    2    2    2    2    2    2    2    2    2    2    2    1    3    2    2    2    2    2    2    2    2
compose sleep_n   values 2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    2    3    4    2    2    2    4    2    2

let index = 0
while index < length(stack)

  * load one sizing
  let value = stack[index]
  alterparam nst = $&value
  let value = gh[index]
  alterparam ngh = $&value
  let value = footg[index]
  alterparam nftg = $&value
  let value = footp[index]
  alterparam nftp = $&value
  let value = precharge[index]
  alterparam npre = $&value
  let value = keeper_l[index]
  alterparam lkeep = $&value
  let value = pullup[index]
  alterparam nup = $&value
  let value = pulldown[index]
  alterparam ndn = $&value
  let value = sleep_n[index]
  alterparam nsn = $&value
  reset

  * evaluate from each data input and from CLK, precharge from CLK, between 50% points
  tran 1p 5n
  let half = 0.5 * v(vpwr)[0]
  meas tran t_gh trig v(d) val=$&half rise=1 targ v(g1) val=$&half rise=1
  meas tran t_phg trig v(d) val=$&half rise=1 targ v(g2) val=$&half rise=1
  meas tran t_php trig v(d) val=$&half rise=1 targ v(p2) val=$&half rise=1
  meas tran t_gl trig v(d) val=$&half rise=1 targ v(g3) val=$&half rise=1
  meas tran t_pl trig v(d) val=$&half rise=1 targ v(p4) val=$&half rise=1
  meas tran t_clkg trig v(clk) val=$&half rise=1 targ v(g5) val=$&half rise=1
  meas tran t_clkp trig v(clk) val=$&half rise=1 targ v(p5) val=$&half rise=1
  meas tran t_clkgh trig v(clk) val=$&half rise=1 targ v(g6) val=$&half rise=1
  meas tran t_preg trig v(clk) val=$&half fall=1 targ v(g5) val=$&half fall=1
  meas tran t_prep trig v(clk) val=$&half fall=1 targ v(p5) val=$&half fall=1
  let eval_g = 1e12 * max(max(max(t_gh, t_phg), max(t_gl, t_clkg)), t_clkgh)
  let eval_p = 1e12 * max(max(t_php, t_pl), t_clkp)
  let pre_g = 1e12 * t_preg
  let pre_p = 1e12 * t_prep
  let mis_g = 100 * abs(eval_g - pre_g) / max(eval_g, pre_g)
  let mis_p = 100 * abs(eval_p - pre_p) / max(eval_p, pre_p)
  let e1 = 1e12 * t_gh
  let e2 = 1e12 * t_phg
  let e3 = 1e12 * t_gl
  let e4 = 1e12 * t_clkg
  let e5 = 1e12 * t_clkgh
  let e6 = 1e12 * t_php
  let e7 = 1e12 * t_pl
  let e8 = 1e12 * t_clkp
  set inputs = "G from GH $&e1 PH $&e2 GL $&e3 CLK $&e4 CLK/GH $&e5, P from PH $&e6 PL $&e7 CLK $&e8"
  set delays = "eval_g $&eval_g pre_g $&pre_g mismatch_g $&mis_g eval_p $&eval_p pre_p $&pre_p mismatch_p $&mis_p"

  * find the PH and PL level that lifts G or P to 10% of the supply
  tran 0.2n 2030n 0 1n
  let low = 0.1 * v(vpwr)[0]
  meas tran v_noise_g find v(noise) when v(gn)=$&low rise=1
  meas tran v_noise_p find v(noise) when v(pn)=$&low rise=1
  let margin = 100 * min(v_noise_g, v_noise_p) / v(vpwr)[0]

  * print one row
  let n1 = stack[index]
  let n2 = gh[index]
  let n3 = footg[index]
  let n4 = footp[index]
  let n5 = precharge[index]
  let n6 = keeper_l[index]
  let n7 = pullup[index]
  let n8 = pulldown[index]
  let n9 = sleep_n[index]
  let width = v(sites)[0]
  echo "black $&index: stack $&n1 gh $&n2 foot $&n3+$&n4 pre $&n5 keeper L $&n6 up $&n7 dn $&n8 sn $&n9 sites $&width"
  echo "black $&index: $inputs"
  echo "black $&index: $delays nm $&margin"
  let index = index + 1
end
.endc
.end
