# rowdomino cell datasheet

The rowdomino cells are leakage-biased domino gates for SKY130 that place in the 2.72 µm rows of sky130_fd_sc_hd. Each cell is a domino gate with two sleep devices added. An hvt PMOS feeds the keeper, and an NMOS sits in series with the static output pull-down. When you hold CLK high and assert SLEEP (SLEEP_B low), leakage through the evaluate stack discharges the dynamic node and the static output rises, so the block settles in its lowest-leakage state whatever the input vector. The circuit comes from "Leakage-Biased Domino Circuits for Dynamic Fine-Grain Leakage Reduction" (section Leakage-Biased Domino).

## Cells

| Cell | Function while awake | Footing | Width | Area |
|---|---|---|---|---|
| lbd_fbuf_1 | X = A | footed | 26 sites (11.96 µm) | 32.531 µm² |
| lbd_buf_1 | X = A | footless | 19 sites (8.74 µm) | 23.773 µm² |

The kit's sky130_fd_sc_hd__buf_1 is 3 sites wide (3.754 µm²), so lbd_fbuf_1 takes 8.7 times and lbd_buf_1 6.3 times its area. Both cells have the ports `CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X`, in that order.

| Pin | Direction | Meaning |
|---|---|---|
| CLK | input | precharge while low, evaluate while high |
| A | input | data, rising only while CLK is high |
| SLEEP | input | high to sleep |
| SLEEP_B | input | low to sleep, the complement of SLEEP |
| X | output | static domino output |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | bias | n-well and p-substrate |

The footed lbd_fbuf_1 accepts a static input that has settled before CLK rises. It is the entry buffer of a block, and the only cell whose dynamic node must fall by leakage alone in sleep. The footless lbd_buf_1 requires A to be low whenever CLK is low, which holds when another domino cell drives it. In sleep its input rises with the output of the cell before it, so its node discharges through the evaluate fingers.

## Device sizes

Every device is drawn from Magic's generator in fingers. W is per finger and all sizes are in µm. The schematics (cells/lbd_fbuf_1/lbd_fbuf_1.cdl and cells/lbd_buf_1/lbd_buf_1.cdl) give each device as one line with `m` fingers and the junction area and perimeter of the drawn strips per finger, and the sign-off's LVS matches them to the layouts.

| Device | Model | lbd_fbuf_1 | lbd_buf_1 |
|---|---|---|---|
| MPRE, precharge | sky130_fd_pr__pfet_01v8_hvt | 3 × 0.84 / 0.25 | 5 × 0.84 / 0.25 |
| MKEEP, keeper | sky130_fd_pr__pfet_01v8_hvt | 0.84 / 0.5 | 0.84 / 0.35 |
| MKS, PMOS sleep device | sky130_fd_pr__pfet_01v8_hvt | 0.84 / 0.25 | 0.84 / 0.25 |
| MEVAL, evaluate | sky130_fd_pr__nfet_01v8_lvt | 6 × 0.59 / 0.15 | 4 × 0.49 / 0.15 |
| MFOOT, foot | sky130_fd_pr__nfet_01v8_lvt | 4 × 0.49 / 0.15 | none |
| MUP, static pull-up | sky130_fd_pr__pfet_01v8 | 4 × 0.66 / 0.15 | 4 × 0.62 / 0.15 |
| MDN, static pull-down | sky130_fd_pr__nfet_01v8 | 4 × 0.42 / 0.15 | 4 × 0.60 / 0.15 |
| MSN, NMOS sleep device | sky130_fd_pr__nfet_01v8 | 2 × 0.42 / 0.15 | 3 × 0.60 / 0.15 |

The sizes follow the precedence of the architecture. The sleep budget of lbd_fbuf_1 sets how many precharge fingers it may have against its evaluate fingers, the evaluate delay is held under the kit's, and the precharge is then made as fast as the first two allow. The keepers are 0.84 µm wide, the least the architecture allows, and are weak through their length. The noise margins stay far above the specification's 10% of VDD with any keeper the rules allow (see Input noise margin).

Three choices are less usual:

- The foot fingers of lbd_fbuf_1 and the evaluate fingers of lbd_buf_1 are 0.49 µm wide because they lie under 0.84 µm hvt fingers. An lvt finger and an hvt finger in one column may not exceed 1.375 µm together, and the threshold layers of the template allow 1.335 µm.
- The output pull-down of lbd_fbuf_1 (MDN) and its NMOS sleep device are only 0.42 µm wide, and MSN has two fingers against four of MDN. The gates of MDN load the dynamic node, which slows the evaluate edge, while the precharge edge of this cell is set by its precharge fingers. Narrowing both from 0.60 µm, with MUP widened from 0.62 to 0.66 µm, took the extracted evaluate delay from 120.0 to 110.7 ps and the precharge from 226.1 to 236.7 ps (the last two drawings in How the cells were sized).
- Adding evaluate fingers to lbd_fbuf_1 buys sleep margin and no speed, because each finger's drain loads the dynamic node. Six fingers carry three precharge fingers within the budget.

## Layout

The template places the devices in four rows, and the layout of each cell falls into three columns.

| Row | Diffusion, µm above the bottom edge |
|---|---|
| plain nfet | from 0.275 |
| lvt nfet | from 0.37 |
| plain pfet | from 1.485 |
| hvt pfet | down from 2.445 |

| Columns, left to right | lbd_fbuf_1 | lbd_buf_1 |
|---|---|---|
| output stage | MSN and MDN on one diffusion, MUP over MDN on shared gate columns | the same |
| precharge and keeper | MPRE over MFOOT, then MKEEP and MKS, on one diffusion whose last dyn strip MPRE and MKEEP share | MKS, MKEEP and MPRE on one diffusion, MEVAL under MPRE |
| evaluate | MEVAL on a diffusion of its own | none |

The gates of a group of fingers are strapped by a poly bar between the two rows, or below the diffusion where the row above holds other gates (the foot of lbd_fbuf_1 and the evaluate fingers of lbd_buf_1). A contact sits between the rows where no other gate passes, or beside the diffusion at the end of its bar. The pins are the li1 pads of these contacts, and no met1 of the cell covers them. The pull-down of the output stage is drawn as series stacks of MDN and MSN that share no middle node, which the schematics show.

HVTP runs along the top edge across the whole cell, as in the rows of the kit's cells. It is notched from below round the plain pfets MUP and kept 0.38 µm from the LVTN round the lvt devices.

The cells contain no tap. You must place the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 so that every diffusion lies within 15 µm of a tap. A row needs a tap at every 30 µm or so, not only one at each end.

The extracted wiring capacitance (`wiring_fF`) is 14.3 fF in lbd_fbuf_1 and 10.5 fF in lbd_buf_1, with the wire resistance extracted as well (`parasitics = "rc"`). The areas and capacitances come from `signoff run signoff/lbdomino.toml --only lvs,pex`, which prints the areas and writes the capacitances to build/signoff/lbdomino/report.json.

## Figures

Every figure below is printed by `signoff sim`, run from the repository root after `make views`. The schematic figures (`--schematic`) simulate the CDL, which carries the drawn junctions but no wiring. The extracted figures simulate the netlists that the sign-off extracts from the layouts with wire resistance, and they are the ones that the sign-off judges. Budget and sleep figures are taken at 100 °C at every corner. The cross corners sf_100C_1v80 and fs_100C_1v80 are the project's own, beside the three of the specification.

The commands exit with status 1, because the specification's rows for cells that are not drawn yet are printed as not measured.

### Delays

The delay bench drives CLK and A with straight ramps of 0.1 ns between 20% and 80% (0.167 ns from rail to rail) and loads X with 5 fF. Delays run between 50% points. For lbd_fbuf_1, A is held high, the evaluate delay runs from the CLK rise and the precharge delay from the CLK fall. For lbd_buf_1, the evaluate delay runs from the rise of A with CLK high, and A falls with CLK for the precharge delay. The mismatch is the difference of the two delays over the larger one.

| Corner | lbd_fbuf_1 evaluate (ps) | lbd_fbuf_1 precharge (ps) | lbd_fbuf_1 mismatch (%) | lbd_buf_1 evaluate (ps) | lbd_buf_1 precharge (ps) | lbd_buf_1 mismatch (%) |
|---|---|---|---|---|---|---|
| tt_025C_1v80, schematic | 80.6 | 190.7 | 57.7 | 64.6 | 117.5 | 45.0 |
| tt_025C_1v80, extracted | 110.7 | 236.7 | 53.2 | 89.6 | 143.7 | 37.7 |
| ss_100C_1v60, schematic | 121.6 | 277.8 | 56.3 | 98.4 | 157.4 | 37.5 |
| ss_100C_1v60, extracted | 159.2 | 343.8 | 53.7 | 126.7 | 192.8 | 34.3 |
| ff_n40C_1v95, schematic | 54.5 | 143.4 | 62.0 | 42.3 | 93.7 | 54.9 |
| ff_n40C_1v95, extracted | 81.2 | 179.4 | 54.7 | 64.8 | 115.2 | 43.8 |
| sf_100C_1v80, schematic | 75.3 | 186.4 | 59.6 | 59.2 | 116.3 | 49.1 |
| sf_100C_1v80, extracted | 106.2 | 231.4 | 54.1 | 84.4 | 141.6 | 40.4 |
| fs_100C_1v80, schematic | 89.3 | 185.7 | 51.9 | 70.3 | 111.6 | 37.0 |
| fs_100C_1v80, extracted | 117.2 | 229.5 | 48.9 | 93.2 | 137.9 | 32.4 |

```
signoff sim signoff/lbdomino.toml delay --corner CORNER
signoff sim signoff/lbdomino.toml delay --corner CORNER --schematic
```

The extraction with wire resistance adds 20 to 55% to every delay. The specification judges the mismatch at tt only, after extraction.

### Speed against the kit

The speed ratio is the evaluate delay over the larger of the rise and fall delays of the kit's sky130_fd_sc_hd__buf_1 at the same point (0.1 ns, 5 fF, tt). The delay bench prints the kit's figures beside the domino delays, read from the kit's typical Liberty by bilinear interpolation in input transition and load (benches/kit.tcl). The rows speed_lbd_fbuf_1 and speed_lbd_buf_1 hold each ratio at 1 or less.

| Kit cell at 0.1 ns and 5 fF | Rise (ps) | Fall (ps) |
|---|---|---|
| buf_1 from the kit's typical Liberty | 113.5 | 122.3 |
| buf_1 from ngspice on the kit's netlist | 103.1 | 108.4 |

| Cell | Evaluate, extracted (ps) | Speed ratio |
|---|---|---|
| lbd_fbuf_1 | 110.7 | 0.91 |
| lbd_buf_1 | 89.6 | 0.73 |

The simulated kit figures are 9 to 11% faster than its Liberty, because the kit's netlist has neither junction areas nor wiring. With 1 fF of wire added (6 fF of load, the last command below) the simulation gives 112.6 ps and 112.8 ps. The ratios use the Liberty, which is what a static timer of a block would use.

```
echo 'source benches/kit.tcl; puts [::kit::figures lbd_buf_1]' | tclsh
mkdir -p build/kit && sed "s#\$PDK_ROOT#$PDK_ROOT#g" benches/kit_buf_1.sp > build/kit/kit_buf_1.sp && (cd build/kit && ngspice -b kit_buf_1.sp)
signoff sim signoff/lbdomino.toml delay --corner tt_025C_1v80
(cd build/kit && sed 's/^cx x 0 5f/cx x 0 6f/' kit_buf_1.sp > kit_buf_1_6f.sp && ngspice -b kit_buf_1_6f.sp)
```

### Precharge and the mismatch aim

Neither buffer meets the specification's mismatch aim of 10% at tt, and both rows stand in signoff/pending. The architecture never slows evaluate to meet it.

The precharge of lbd_fbuf_1 charges the dynamic node and, through the evaluate fingers whose A is high, the foot node. Each precharge finger adds leakage on the node that must fall in sleep. Three fingers leave a budget of 4.5 at fs_100C_1v80, and the first drawn cells gave 470 ps with one finger and 292 ps with two (extracted, tt). The schematic sizing runs in benches/sizing reach 10% only with eight precharge fingers, where the budget falls to 0.89 and the node stalls in sleep, and where evaluate has slowed to 120 ps.

The precharge of lbd_buf_1 starts only when A, falling with CLK, drops below the threshold of the evaluate fingers, which fight the precharge until then. Five precharge fingers give 143.7 ps (three gave 169.8 ps, extracted, tt). The sizing runs reach 10% only with evaluate slowed past 100 ps on the schematic.

### Input noise margin

The input noise margin is the highest DC level on A, as a share of VDD, at which X stays below 10% of VDD, with CLK high, the node precharged and the keeper on. The noise bench ramps A from 0 to VDD over 2 µs and finds the level of A where X crosses 10% of VDD.

| Corner | lbd_fbuf_1 schematic | lbd_fbuf_1 extracted | lbd_buf_1 schematic | lbd_buf_1 extracted |
|---|---|---|---|---|
| tt_025C_1v80 | 36.58 | 36.84 | 39.09 | 39.14 |
| ss_100C_1v60 | 41.32 | 41.43 | 44.68 | 44.66 |
| ff_n40C_1v95 | 32.98 | 33.32 | 35.20 | 35.22 |
| sf_100C_1v80 | 29.32 | 29.48 | 31.85 | 31.85 |
| fs_100C_1v80 | 39.49 | 39.63 | 43.24 | 43.15 |

All figures are in % of VDD.

```
signoff sim signoff/lbdomino.toml noise
signoff sim signoff/lbdomino.toml noise --schematic
```

The paper sets the noise margin to 10% of VDD with the keeper. In SKY130 the lvt threshold and the inverter's trip point lie far above that, so the specification's rows of at least 10% hold with margin and the miss of "set to 10%" stands with this reason. Each cell will be rated later at its worst-corner figure.

### Sleep leakage budget

In sleep (CLK high, SLEEP high, SLEEP_B low, A low) the dynamic node of lbd_fbuf_1 must fall by leakage alone. Its off evaluate fingers, in series with the foot, must leak at least three times as much as the precharge fingers and the keeper path together, in both states the node passes through. While the node is above the static inverter's trip point, X is low and the keeper conducts behind the off PMOS sleep device. Below it, X is high and the keeper is off. The bench takes the first state at the trip point of the awake inverter, which lies below the level at which X rises in sleep, because the pull-down is cut then. A lower node gives less pull-down and more pull-up leakage, so the figure is on the safe side. It takes the second state at 10% of VDD.

The bench script benches/budget.tcl reads the netlist that signoff passes it, finds the devices on the node structurally, and writes a DC deck that biases each leaking branch on its own. The junctions of every drain and source on the node count, so the schematic, which carries the drawn junctions, gives the same figures as the extracted netlist to four digits.

| Corner, 100 °C | Trip (V) | Keeper on: down / up (pA) | Budget on | Keeper off: down / up (pA) | Budget off |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.947 | 179.5 / 2.188 | 82.0 | 78.44 / 1.747 | 44.9 |
| ss_100C_1v60 | 0.853 | 35.34 / 2.012 | 17.6 | 18.07 / 1.417 | 12.8 |
| ff_n40C_1v95 | 1.026 | 876.8 / 2.908 | 301.6 | 367.3 / 2.712 | 135.4 |
| sf_100C_1v80 | 0.829 | 966.1 / 1.993 | 484.7 | 467.3 / 1.553 | 300.9 |
| fs_100C_1v80 | 1.065 | 34.92 / 3.738 | 9.3 | 15.21 / 3.345 | 4.5 |

```
signoff sim signoff/lbdomino.toml budget
signoff sim signoff/lbdomino.toml budget --schematic
```

The corner fs, where the lvt nfets leak least and the hvt pfets most, is the worst at both states, and the state with the keeper off is the binding one.

### Sleep transient

The sleep bench (benches/sleep_fbuf.sp) precharges lbd_fbuf_1, raises CLK with A low, asserts SLEEP and deasserts SLEEP_B, and runs 5 ms. It prints dyn and X at 5 ms and the time from the SLEEP edge at which dyn fell through 10% of VDD.

| Corner, 100 °C | dyn at 5 ms, schematic / extracted (% of VDD) | X at 5 ms (% of VDD) | dyn through 10%, schematic / extracted (µs) |
|---|---|---|---|
| tt_025C_1v80 | 0.080 / 0.080 | 100 | 85 / 122 |
| ss_100C_1v60 | 0.256 / 0.256 | 100 | 382 / 543 |
| ff_n40C_1v95 | 0.027 / 0.027 | 100 | 19 / 27 |
| sf_100C_1v80 | 0.013 / 0.012 | 100 | 14 / 21 |
| fs_100C_1v80 | 0.761 / 0.761 | 100 | 466 / 673 |

```
signoff sim signoff/lbdomino.toml sleep_fbuf
signoff sim signoff/lbdomino.toml sleep_fbuf --schematic
```

The rows sleep_dyn_lbd_fbuf_1 (at most 10% of VDD) and sleep_x_lbd_fbuf_1 (at least 90%) hold at every corner. The slowest node takes 0.67 ms, so the 5 ms of the bench is more than seven times the slowest settling.

## Liberty and Verilog

### How the cells are characterised

The characteriser (char/char.tcl, with the cells and arcs in char/cells.tcl) simulates the netlists that `signoff extract` writes into build/extracted, which carry the wire resistance and capacitance of the layout. It runs exactly one ngspice session for each corner, which loads the kit's combined models once, places each cell in a few slots with a supply of its own, and sweeps every arc, input transition and load by altering the sources and loads between transient runs. The corners run side by side, never more at once than the cores (`make lib`). Each session takes about 150 s on one core.

| Item | Value |
|---|---|
| corners | tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_100C_1v80, fs_100C_1v80 |
| input transition (ns, 20% to 80%) | 0.01, 0.04, 0.1, 0.3, 0.6, 1.0 |
| output load (pF) | 0.0005, 0.002, 0.005, 0.015, 0.05 |
| setup and hold grid (ns) | CLK transition 0.04, 0.1, 0.3 by data transition 0.04, 0.1, 0.3 |
| thresholds | 50% for delays, 20% and 80% for slews |
| input edge | a straight ramp from rail to rail over the transition divided by 0.6 |
| reference point | 0.1 ns and 0.005 pF, a point of the grid |

The tables started at 5 by 5. The arcs check of the sign-off found bends past 0.3 ns of input transition, where a slow data edge has already turned on the evaluate fingers at its 50% point, and a simulation between the points (a run outside the project, at 0.2, 0.45, 0.6 and 0.8 ns) showed the 5 by 5 tables up to 11% fast at 0.6 ns. A point at 0.6 ns brought every delay between points within 3.5%, apart from the fall arc of lbd_buf_1, whose delay is close to zero at slow edges and is 2.3 ps (10%) fast at 0.8 ns and 1 fF.

| Cell | Arc | Liberty | Condition while taken |
|---|---|---|---|
| lbd_fbuf_1 | CLK rise to X rise | `rising_edge` | A high |
| lbd_fbuf_1 | CLK fall to X fall | `falling_edge` | A high, so the node was discharged |
| lbd_fbuf_1 | A rise to X rise | `combinational_rise` | CLK high |
| lbd_buf_1 | A rise to X rise | `combinational` | CLK high |
| lbd_buf_1 | A fall to X fall | `combinational` | CLK has just fallen, ending its 0.1 ns edge as A starts to fall |

The function of lbd_fbuf_1 is `(A&CLK)`. The function of lbd_buf_1 is `(A)`, and its sign-off entry adds `CLK | !A` to the legal inputs, because A must be low whenever CLK is low (design review R2). lbd_buf_1 therefore has no arc from CLK. Its output rises with A while CLK is high and falls with A after CLK has fallen, which is how the precharge travels down a footless chain. The fall arc is taken with the shortest fight between the precharge and the evaluate fingers that a chain can give, so at slow input edges the precharge can win before A reaches its midpoint and the delay is negative (down to −44 ps at 1 ns and 0.5 fF, typical). The precharge figure of the delay bench (143.7 ps) is another measure. It runs from the CLK fall, with A falling at the same time, while the arc runs from the midpoint of A once CLK is low (69.8 ps at the reference point).

Every data pin has a setup and a hold against CLK. The characteriser moves the data edge against the CLK edge and halves the offset ten times between −0.5 and 0.5 ns, after checking that the two ends of that range fail and pass. A run fails when X rises above 10% of VDD in the window that the check guards.

| Cell | Check | Liberty | The data edge must | Window of the 10% limit |
|---|---|---|---|---|
| lbd_fbuf_1 | setup | `setup_rising`, `fall_constraint` | fall before CLK rises | after the CLK edge |
| lbd_fbuf_1 | hold | `hold_falling`, `rise_constraint` | rise after CLK falls | the whole run |
| lbd_buf_1 | setup | `setup_rising`, `fall_constraint` | fall before CLK rises, so that the node precharges | the end of the run |
| lbd_buf_1 | hold | `hold_rising`, `rise_constraint` | rise after CLK rises | while CLK is low |

A negative setup or hold means that the data edge may come that much after (setup) or before (hold) the CLK edge. The arcs check of the sign-off does not simulate these checks, nor the fall arc and the energy of lbd_buf_1, because the legal inputs never put a data edge near a CLK edge. They stand in signoff/pending as a 'tool:' row, and tests/views_char.tcl compares the fall arc and an energy with a hand-written deck.

Pin capacitance is the charge that the input's source delivers over a full edge, divided by the swing, at the reference point. `rise_capacitance` and `fall_capacitance` are the larger of the states in char/cells.tcl (CLK with A low and high, A with CLK low and high), and `capacitance` the larger of the two. SLEEP is measured rising and SLEEP_B falling with CLK high and A low. Leakage is the supply current of each awake state at the end of a run, and `cell_leakage_power` is the mean of the states. The energy of an arc is what its supply delivers from the input edge to the end of the run, less the leakage over that time and, when X rises, less the energy that charges the load (C V²).

The Verilog models (verilog/) are written by char/verilog.tcl from the hand-written models in cells/CELL/model.v. Each `specify` path takes its delay from the typical Liberty at the reference point: `(posedge CLK => (X : CLK))` and `(negedge CLK => (X : CLK))` for the CLK arcs of lbd_fbuf_1, and `(A => X)` for the data arcs, with one value where the arc has one edge. The setups and holds are not in the models, because the simulators that read them ignore timing checks.

### Figures at the reference point

The tables below give the typical Liberty (lib/lbdomino__tt_025C_1v80.lib, written by `make lib`) at 0.1 ns and 5 fF, beside the kit's sky130_fd_sc_hd__buf_1 and sky130_fd_sc_hd__and2_1 from the kit's typical Liberty at the same point. `tclsh char/figures.tcl` prints them, interpolating the kit's tables bilinearly.

| Figure | lbd_fbuf_1 | lbd_buf_1 | buf_1 | and2_1 |
|---|---|---|---|---|
| area (µm²) | 32.531 | 23.773 | 3.754 | 6.256 |
| data pin capacitance (fF) | 5.788 (A) | 3.480 (A) | 2.103 (A) | 1.462 (A), 1.496 (B) |
| CLK capacitance (fF) | 7.909 | 6.897 | | |
| SLEEP / SLEEP_B capacitance (fF) | 1.447 / 1.379 | 1.477 / 2.671 | | |
| X rise delay (ps) | 110.7 from CLK, 94.6 from A | 89.7 from A | 113.5 | 146.0 (B, the slower) |
| X fall delay (ps) | 236.8 from CLK | 69.8 from A | 122.3 | 186.0 (B, the slower) |
| X rise / fall slew (ps) | 44.3 / 71.9 (CLK arcs) | 44.4 / 39.6 | 70.9 / 39.5 | 67.3 / 45.5 (B) |
| leakage, mean of the states (pW) | 649.3 | 471.8 | 1.181 | 2.665 |
| leakage, evaluated (CLK&A) (pW) | 1.751 | 2.375 | | |

The A pin of lbd_fbuf_1 draws 5.8 fF when it rises with CLK high, where it discharges the node, and 2.9 fF with CLK low. The leakage of an awake domino cell is several hundred times the kit's, because the lvt evaluate fingers of a precharged node stand off the full supply. The evaluated state, in which sleep leaves every cell with its dynamic node low, leaks 1.8 and 2.4 pW. Leakage at the other corners is in their Liberty files.

| Cell | Arc | Energy (fJ) |
|---|---|---|
| lbd_fbuf_1 | CLK rise, X rise | 21.8 |
| lbd_fbuf_1 | CLK fall, X fall | 67.7 |
| lbd_fbuf_1 | A rise, X rise | 30.6 |
| lbd_buf_1 | A rise, X rise | 32.1 |
| lbd_buf_1 | A fall, X fall | 79.2 |
| sky130_fd_sc_hd__buf_1 | A rise, X rise / A fall, X fall | 12.3 / 3.5 |
| sky130_fd_sc_hd__and2_1 | B rise, X rise / B fall, X fall | 17.1 / 3.3 |

A domino arc's energy includes the precharge or discharge of the dynamic node and the fight of the keeper, which is why the falling arcs, which recharge the node, cost most. The kit's figures are its `internal_power` tables as given. They are taken on another basis, which goes negative at large loads, so compare them as orders of size only.

| Cell, typical, CLK and A at 0.1 ns | Setup (ps) | Hold (ps) |
|---|---|---|
| lbd_fbuf_1 | −79.1 (A may fall 79 ps after CLK rises) | −44.9 (A may rise 45 ps before CLK falls) |
| lbd_buf_1 | 69.3 (A must fall 69 ps before CLK rises) | −78.1 (A may rise 78 ps before CLK rises) |

These come from the same Liberty. The setup of lbd_buf_1 is the time its node needs to precharge once A has fallen, so it sets the shortest CLK low phase of a footless stage.

### SLEEP capacitance by hand

The sign-off cannot toggle SLEEP in a legal state, so the Liberty's SLEEP and SLEEP_B figures are checked against a hand calculation. For every device gated by the pin, benches/gatecap.tcl adds the oxide capacitance of W times L and the gate-source and gate-drain overlap along W, with the oxide thickness, permittivity and overlap parameters of the device's bin read from the kit's model files.

| Cell, pin | Device | Hand (fF) | Liberty (fF) | Liberty over hand |
|---|---|---|---|---|
| lbd_fbuf_1 SLEEP | MKS, pfet_01v8_hvt 0.84 / 0.25 | 1.814 | 1.447 | 0.80 |
| lbd_fbuf_1 SLEEP_B | MSN, nfet_01v8 2 × 0.42 / 0.15 | 1.460 | 1.379 | 0.94 |
| lbd_buf_1 SLEEP | MKS, pfet_01v8_hvt 0.84 / 0.25 | 1.814 | 1.477 | 0.81 |
| lbd_buf_1 SLEEP_B | MSN, nfet_01v8 3 × 0.60 / 0.15 | 3.129 | 2.671 | 0.85 |

```
tclsh benches/gatecap.tcl tt lbd_fbuf_1 SLEEP SLEEP_B
tclsh benches/gatecap.tcl tt lbd_buf_1 SLEEP SLEEP_B
```

A full swing draws less than the full oxide capacitance, because the channel is off for part of it, and the wiring adds 0.2 to 0.3 fF. tests/test_gatecap.tcl holds the Liberty between 0.6 and 1.2 times the hand figure, so a factor of 2 fails.

## How the cells were sized

The decks in benches/sizing model each buffer on the schematic with the strips of the planned layout and sweep its finger counts and lengths with `alterparam`, at the three corners of the specification for the delays and noise margins and at the five corners at 100 °C for the budgets and the sleep transient. Their headers say how to run them. They showed that the sleep budget, which the architecture expected to need eight to twelve evaluate fingers, holds with three, because the shared strips leave one hvt drain on the node. They also showed that more evaluate fingers slow the evaluate edge, and that neither buffer reaches the mismatch aim without slowing evaluate.

The final finger counts were then set on the drawn cells, where the wiring of a wider cell and the resistance of its extraction move every delay. Five drawings of lbd_fbuf_1 were extracted on the way, and their figures at tt were as below. The first four had four MUP fingers of 0.62 µm and an output pull-down of 0.60 µm, and the first three a keeper of 0.84 / 0.35 µm.

| lbd_fbuf_1 drawing | Evaluate, extracted (ps) | Precharge, extracted (ps) | Least budget at 100 °C | Width |
|---|---|---|---|---|
| 8 evaluate, 4 foot, 1 precharge finger | 111.7 | 470.0 | not taken | 27 sites |
| 8 evaluate, 4 foot, 2 precharge fingers | 114.7 | 292.0 | 5.6 | 28 sites |
| 6 evaluate, 3 foot, 3 precharge fingers | 128.5 | 222.1 | 4.6 | 25 sites |
| 6 evaluate, 4 foot, 3 precharge fingers | 120.0 | 226.1 | 4.5 | 26 sites |
| 6 evaluate, 4 foot, 3 precharge fingers, output stage narrowed | 110.7 | 236.7 | 4.5 | 26 sites |
