# rowdomino cell datasheet

The rowdomino cells are leakage-biased domino gates for SKY130 that place in the 2.72 µm rows of sky130_fd_sc_hd. Each cell is a domino gate with two sleep devices added. An hvt PMOS feeds the keeper, and an NMOS sits in series with the static output pull-down. When you hold CLK high and assert SLEEP (SLEEP_B low), leakage through the evaluate stack discharges the dynamic node and the static output rises, so the block settles in its lowest-leakage state whatever the input vector. The circuit comes from "Leakage-Biased Domino Circuits for Dynamic Fine-Grain Leakage Reduction" (section Leakage-Biased Domino).

## Cells

| Cell | Function while awake | Footing | Width | Area |
|---|---|---|---|---|
| lbd_fbuf_1 | X = A | footed | 26 sites (11.96 µm) | 32.531 µm² |
| lbd_buf_1 | X = A | footless | 19 sites (8.74 µm) | 23.773 µm² |
| lbd_and2_1 | X = A & B | footed | 34 sites (15.64 µm) | 42.541 µm² |
| lbd_black_1 | G = GH \| PH & GL, P = PH & PL | footed, chosen by the footing study (see Footing of the black cell) | 53 sites (24.38 µm) | 66.314 µm² |

The kit cells of the same function are far smaller. Their areas are read from the kit's typical Liberty (sky130_fd_sc_hd__tt_025C_1v80).

| Cell | Kit cell | Kit width | Kit area | Area over the kit's |
|---|---|---|---|---|
| lbd_fbuf_1 | sky130_fd_sc_hd__buf_1 | 3 sites | 3.754 µm² | 8.7 |
| lbd_buf_1 | sky130_fd_sc_hd__buf_1 | 3 sites | 3.754 µm² | 6.3 |
| lbd_and2_1 | sky130_fd_sc_hd__and2_1 | 5 sites | 6.256 µm² | 6.8 |
| lbd_black_1, G | sky130_fd_sc_hd__a21o_1 | 6 sites | 7.507 µm² | 8.8 |
| lbd_black_1, G and P | a21o_1 and and2_1 together | 11 sites | 13.763 µm² | 4.8 |

| Cell | Ports, in CDL order |
|---|---|
| lbd_fbuf_1, lbd_buf_1 | `CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X` |
| lbd_and2_1 | `CLK A B SLEEP SLEEP_B VGND VNB VPB VPWR X` |
| lbd_black_1 | `CLK GH PH GL PL SLEEP SLEEP_B VGND VNB VPB VPWR G P` |

| Pin | Direction | Meaning |
|---|---|---|
| CLK | input | precharge while low, evaluate while high |
| A, B | input | data, rising only while CLK is high |
| GH, PH | input | generate and propagate of the more significant group, rising only while CLK is high |
| GL, PL | input | generate and propagate of the less significant group, rising only while CLK is high |
| SLEEP | input | high to sleep |
| SLEEP_B | input | low to sleep, the complement of SLEEP |
| X | output | static domino output of the buffers and lbd_and2_1 |
| G, P | output | static domino outputs of lbd_black_1, the generate and propagate of the combined group |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | bias | n-well and p-substrate |

The footed lbd_fbuf_1 accepts a static input that has settled before CLK rises. It is the entry buffer of a block, and the only cell whose dynamic node must fall by leakage alone in sleep. The footless lbd_buf_1 requires A to be low whenever CLK is low, which holds when another domino cell drives it. In sleep its input rises with the output of the cell before it, so its node discharges through the evaluate fingers.

lbd_and2_1 and lbd_black_1 are footed too, so their inputs may also be static while awake. Sleep is different. With both data inputs low, the dynamic node of lbd_and2_1 can only fall through a stack of two off lvt devices, which leaks too little against the precharge and keeper paths. Extracted, that node still stands at 90.4% of VDD at fs_100C_1v80 and at 14.0% at ss_100C_1v60 5 ms after SLEEP (see Sleep transient). You must therefore bring every static input of lbd_and2_1 through lbd_fbuf_1, whose output rises in sleep and turns the stack on. The row sleep_dyn_lbd_and2_1 stands in signoff/pending as a listed miss with this reason. The P half of lbd_black_1 has the same two-device stack (PL over PH), so the same rule applies to its static inputs. No sleep bench of lbd_black_1 has been run.

To wake a block, release SLEEP (SLEEP low, SLEEP_B high) before CLK falls, so that the first low phase is an ordinary precharge. A low phase taken while SLEEP is still asserted cannot pull the outputs down, so the outputs that sleep raised stay high, and a footless cell after them keeps its output high through the next evaluation.

The architecture started lbd_black_1 as footless. A footed black cell evaluates a little later through its longer stack but precharges every level of a chain at once, which the footing study found worth 0.38 ns of clock period on the carry tree's critical path, so the cell is footed.

## Device sizes

Every device is drawn from Magic's generator in fingers. W is per finger and all sizes are in µm. The schematics (cells/CELL/CELL.cdl) give each device as one line with `m` fingers and the junction area and perimeter of the drawn strips per finger, and the sign-off's LVS matches them to the layouts.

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

### lbd_and2_1

| Device | Model | Between | Size |
|---|---|---|---|
| MPRE, precharge | sky130_fd_pr__pfet_01v8_hvt | dyn and VPWR | 14 × 0.74 / 0.25 |
| MKEEP, keeper | sky130_fd_pr__pfet_01v8_hvt | dyn and ks | 0.84 / 0.35 |
| MKS, PMOS sleep device | sky130_fd_pr__pfet_01v8_hvt | ks and VPWR | 0.84 / 0.25 |
| MEVAL_A, evaluate | sky130_fd_pr__nfet_01v8_lvt | dyn and mid | 4 × 0.59 / 0.15 |
| MEVAL_B, evaluate | sky130_fd_pr__nfet_01v8_lvt | mid and foot | 4 × 0.59 / 0.15 |
| MFOOT, foot | sky130_fd_pr__nfet_01v8_lvt | foot and VGND | 7 × 0.59 / 0.15 |
| MUP, static pull-up | sky130_fd_pr__pfet_01v8 | X and VPWR | 4 × 0.66 / 0.15 |
| MDN, static pull-down | sky130_fd_pr__nfet_01v8 | X and sn | 4 × 0.60 / 0.15 |
| MSN, NMOS sleep device | sky130_fd_pr__nfet_01v8 | sn and VGND | 3 × 0.60 / 0.15 |

The foot is at the bottom of the stack. With the foot at the top, every CLK rise would join dyn to the stack nodes that the last evaluation left low, and the charge they take would pull dyn down. A sits at the top, next to dyn, because that input evaluates fastest (135.0 ps against 140.4 ps from B, extracted). Connect the later of two signals to A.

### lbd_black_1

| Device | Model | Between | Size |
|---|---|---|---|
| MPRE_G, MPRE_P, precharge | sky130_fd_pr__pfet_01v8_hvt | dyn_g or dyn_p and VPWR | 7 × 0.84 / 0.25 each |
| MKEEP_G, MKEEP_P, keepers | sky130_fd_pr__pfet_01v8_hvt | dyn_g and ks_g, dyn_p and ks_p | 0.84 / 0.35 each |
| MKS_G, MKS_P, PMOS sleep devices | sky130_fd_pr__pfet_01v8_hvt | ks_g or ks_p and VPWR | 0.84 / 0.25 each |
| MEVAL_GH, evaluate | sky130_fd_pr__nfet_01v8_lvt | dyn_g and foot | 2 × 0.49 / 0.15 |
| MEVAL_GL, evaluate | sky130_fd_pr__nfet_01v8_lvt | dyn_g and mid_g | 3 × 0.59 / 0.15 |
| MEVAL_PHG, evaluate | sky130_fd_pr__nfet_01v8_lvt | mid_g and foot | 3 × 0.59 / 0.15 |
| MEVAL_PL, evaluate | sky130_fd_pr__nfet_01v8_lvt | dyn_p and mid_p | 3 × 0.59 / 0.15 |
| MEVAL_PHP, evaluate | sky130_fd_pr__nfet_01v8_lvt | mid_p and foot | 3 × 0.59 / 0.15 |
| MFOOT, foot of both halves | sky130_fd_pr__nfet_01v8_lvt | foot and VGND | 8 × 0.49 / 0.15 |
| MUP_G, MUP_P, static pull-ups | sky130_fd_pr__pfet_01v8 | G or P and VPWR | 2 × 0.66 / 0.15 each |
| MDN_G, MDN_P, static pull-downs | sky130_fd_pr__nfet_01v8 | G or P and sn | 2 × 0.60 / 0.15 each |
| MSN, NMOS sleep device of both halves | sky130_fd_pr__nfet_01v8 | sn and VGND | 4 × 0.60 / 0.15 |

GL and PL sit next to the dynamic nodes and PH next to the foot. The critical path of the footing study runs through GL from level to level, and the input next to the dynamic node evaluates fastest (GL 144.8 ps against PH 156.8 ps, extracted).

Both halves discharge through one foot, as in the footing study, which saves the width of a second foot. The two pull-downs share one NMOS sleep device of four fingers, which stands between them with sn on one met1 bus, so that the output stages of both halves take one diffusion and one SLEEP_B bar. The PMOS sleep device is not shared. Each half has its own ks node, and the two MKS fingers stand either side of one VPWR strip with each keeper beyond its own ks strip, so neither ks net needs a jumper. A shared ks node needed a met1 jumper across the cell, and no track was left for it.

### Limits of the drawing

Some widths are set by the template rather than by speed:

- MPRE of lbd_and2_1 is 0.74 µm wide, the widest hvt finger that may stand over a 0.59 µm lvt finger in one column (1.33 µm together, against the 1.335 µm of the template).
- MFOOT of lbd_and2_1 is 0.59 µm wide to match MEVAL_B, with which it shares a diffusion and a foot strip.
- MEVAL_GH and MFOOT of lbd_black_1 are 0.49 µm wide, because they lie under 0.84 µm precharge fingers, as the foot of lbd_fbuf_1 does.
- MDN and MSN of lbd_and2_1 are 0.60 µm wide, not the 0.65 µm that a plain nfet finger may have, because the gate contacts of the output stage at 1.165 µm above the bottom edge break licon.14 over a 0.65 µm finger. The output stage of lbd_black_1 places its contacts at the same height and has the same width.

Only the entry buffer must discharge its node by leakage alone, so the new cells are free to carry far more precharge width than lbd_fbuf_1 (14 fingers in lbd_and2_1 and 7 per half in lbd_black_1). This brings their precharge close to their evaluate (see Precharge and the mismatch aim).

## Layout

The template places the devices in four rows, and the layout of each buffer falls into three columns.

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

lbd_and2_1 has three columns too. The output stage comes first, as in the buffers. The evaluate stack follows under the precharge, with MFOOT and MEVAL_B on one diffusion that shares a foot strip and MEVAL_A on its own diffusion 0.74 µm to the right, which leaves room for the B contact and keeps the two LVTN areas 0.38 µm apart. The fourteen MPRE fingers span all three devices, one of their dyn strips over the first drain of MEVAL_A. MKEEP and MKS stand last, clear of the LVTN round MEVAL_A. The poly bar of MPRE runs about 7 µm, so CLK feeds it a second time between B and A through met1. That second feed took the precharge from 166.6 to 146.5 ps and the evaluate from CLK from 149.5 to 153.7 ps (delay bench, extracted, tt_025C_1v80).

lbd_black_1 has four columns:

| Columns, left to right | lbd_black_1 |
|---|---|
| output stage | MDN_G, MSN and MDN_P on one diffusion, MUP_G and MUP_P over their pull-downs |
| precharge and keepers | one hvt diffusion in the order dyn_p, MKEEP_P, ks_p, MKS_P, VPWR, MKS_G, ks_g, MKEEP_G, dyn_g, MPRE_G, MPRE_P, dyn_p, with MEVAL_GH and MFOOT under the precharge fingers |
| G stack | foot, MEVAL_PHG, mid_g, MEVAL_GL, dyn_g on a diffusion of its own |
| P stack | foot, MEVAL_PHP, mid_p, MEVAL_PL, dyn_p on a diffusion of its own |

Each dynamic node of lbd_black_1 runs about 19 µm, from its stack at the right to its inverter at the left.

The gates of a group of fingers are strapped by a poly bar between the two rows, or below the diffusion where the row above holds other gates (the foot of lbd_fbuf_1, the evaluate fingers of lbd_buf_1, MFOOT and MEVAL_B of lbd_and2_1, and every lvt device of lbd_black_1). A contact sits between the rows where no other gate passes, or beside the diffusion at the end of its bar. The pins are the li1 pads of these contacts, and no met1 of the cell covers them. The pull-down of the output stage is drawn as series stacks of MDN and MSN that share no middle node, which the schematics show.

HVTP runs along the top edge across the whole cell, as in the rows of the kit's cells. It is notched from below round the plain pfets MUP and kept 0.38 µm from the LVTN round the lvt devices.

The cells contain no tap. You must place the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 so that every diffusion lies within 15 µm of a tap. A row needs a tap at every 30 µm or so, not only one at each end.

The extracted wiring capacitance (`wiring_fF`) is 14.3 fF in lbd_fbuf_1, 10.5 fF in lbd_buf_1, 21.9 fF in lbd_and2_1 and 32.5 fF in lbd_black_1, with the wire resistance extracted as well (`parasitics = "rc"`). The areas and capacitances come from `signoff run signoff/lbdomino.toml --only lvs,pex`, which prints the areas and writes the capacitances to build/signoff/lbdomino/report.json.

## Figures

Every figure below is printed by `signoff sim`, run from the repository root after `make views`. The schematic figures (`--schematic`) simulate the CDL, which carries the drawn junctions but no wiring. The extracted figures simulate the netlists that the sign-off extracts from the layouts with wire resistance, and they are the ones that the sign-off judges. Budget and sleep figures are taken at 100 °C at every corner. The cross corners sf_100C_1v80 and fs_100C_1v80 are the project's own, beside the three of the specification.

The commands exit with status 1, because the specification's rows for cells that are not drawn yet are printed as not measured.

### Delays

The delay bench drives CLK and the data inputs with straight ramps of 0.1 ns between 20% and 80% (0.167 ns from rail to rail) and loads every output with 5 fF. Delays run between 50% points. For lbd_fbuf_1, A is held high, the evaluate delay runs from the CLK rise and the precharge delay from the CLK fall. For lbd_buf_1, the evaluate delay runs from the rise of A with CLK high, and A falls with CLK for the precharge delay. The mismatch is the difference of the two delays over the larger one.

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

The extraction with wire resistance adds 20 to 55% to every delay of the buffers. The specification judges the mismatch at tt only, after extraction.

For lbd_and2_1 the bench takes three evaluations, from the CLK rise with A and B high and from the rise of A or B with CLK and the other input high. A data input rises 1 ns after CLK and stays high through the precharge, which runs from the CLK fall after each evaluation. The cell's evaluate and precharge delays are the slowest of these.

| lbd_and2_1, tt_025C_1v80 | Schematic (ps) | Extracted (ps) |
|---|---|---|
| evaluate from CLK, A and B high | 88.4 | 153.7 |
| evaluate from A, B high | 85.6 | 135.0 |
| evaluate from B, A high | 88.7 | 140.4 |
| precharge, the same after each evaluation | 114.3 | 146.5 |
| mismatch (%) | 22.4 | 4.7 |

For lbd_black_1 the bench takes every way in which an input completes a path to a dynamic node, and G from CLK with GH, PH and GL high, where the G precharge must also recharge the foot and both inner nodes through the on devices while P stays precharged. The inputs not named are low, and CLK is high in the cases from a data input. Each output's delays are the slowest of its cases, and the cell's are the slower of its two outputs.

| lbd_black_1, tt_025C_1v80 | Schematic (ps) | Extracted (ps) |
|---|---|---|
| G from CLK, GH high | 89.6 | 146.5 |
| G from CLK, PH, GL and PL high | 110.9 | 168.0 |
| G from CLK, GH, PH and GL high | 90.0 | 134.4 |
| G from GH, PH high | 98.5 | 143.2 |
| G from GH, GL high | 109.1 | 153.2 |
| G from PH, GL and PL high | 104.7 | 156.8 |
| G from GL, PH high | 93.6 | 144.8 |
| P from CLK, PH, GL and PL high | 110.5 | 165.3 |
| P from PH, GL and PL high | 104.2 | 149.8 |
| P from PL, PH high | 93.0 | 140.3 |
| G precharge, GH, PH and GL high | 136.7 | 179.2 |
| G precharge, slowest of the other cases | 131.5 | 174.0 |
| P precharge, slowest | 130.8 | 163.7 |
| mismatch of the cell (%) | 18.9 | 6.3 |

GH is slower with GL high than with PH high, because GL at the top of its stack joins mid_g to dyn_g and GH must discharge that node as well. Both tables come from the commands above with `--corner tt_025C_1v80`. The extraction adds 28 to 74% to the delays of lbd_and2_1 and 25 to 63% to those of lbd_black_1. In lbd_black_1 most of it comes from the two dynamic nodes, which run about 19 µm each. In lbd_and2_1 the wire resistance is spread over dyn, the supplies, foot, mid and CLK. This datasheet gives the bench's figures of the two new cells at tt only. Their delays at the other corners are in the Liberty of each corner (see Liberty and Verilog).

### Speed against the kit

The speed ratio is the evaluate delay over the larger of the rise and fall delays of the kit cell of the same function at the same point (0.1 ns, 5 fF, tt). The kit cells are sky130_fd_sc_hd__buf_1 for the buffers, sky130_fd_sc_hd__and2_1 for lbd_and2_1 and for the P output of lbd_black_1, and sky130_fd_sc_hd__a21o_1 for its G output. The delay bench prints the kit's figures beside the domino delays, read from the kit's typical Liberty by bilinear interpolation in input transition and load (benches/kit.tcl). A kit cell with several inputs is taken at its slowest input. The rows speed_lbd_fbuf_1, speed_lbd_buf_1, speed_lbd_and2_1 and speed_lbd_black_1 hold each ratio at 1 or less, and lbd_black_1 is judged by the larger of the ratios of its two outputs.

| Kit cell at 0.1 ns and 5 fF | Rise (ps) | Fall (ps) |
|---|---|---|
| buf_1 from the kit's typical Liberty | 113.5 | 122.3 |
| buf_1 from ngspice on the kit's netlist | 103.1 | 108.4 |
| and2_1 from the kit's typical Liberty, slowest input (B) | 146.0 | 186.0 |
| and2_1 from ngspice on the kit's netlist, slowest input | 121.0 | 154.2 |
| a21o_1 from the kit's typical Liberty, slowest input (A2) | 133.4 | 203.9 |
| a21o_1 from ngspice on the kit's netlist, slowest input | 123.0 | 172.3 |

| Cell | Evaluate, extracted (ps) | Kit cell | Speed ratio |
|---|---|---|---|
| lbd_fbuf_1 | 110.7 | buf_1 | 0.91 |
| lbd_buf_1 | 89.6 | buf_1 | 0.73 |
| lbd_and2_1 | 153.7 | and2_1 | 0.83 |
| lbd_black_1, G | 168.0 | a21o_1 | 0.82 |
| lbd_black_1, P | 165.3 | and2_1 | 0.89 |

On the schematic the ratios of lbd_and2_1 and lbd_black_1 are 0.48 and 0.59. The input A of and2_1 gives 144.2 and 166.9 ps in the Liberty, and the inputs A1 and B1 of a21o_1 are faster than A2.

The simulated kit figures are 8 to 17% faster than its Liberty, because the kit's netlist has neither junction areas nor wiring. For buf_1, with 1 fF of wire added (6 fF of load, the last command below), the simulation gives 112.6 ps and 112.8 ps. The ratios use the Liberty, which is what a static timer of a block would use.

```
echo 'source benches/kit.tcl; puts [::kit::figures lbd_buf_1]' | tclsh
echo 'source benches/kit.tcl; puts [::kit::figures lbd_and2_1]; puts [::kit::figures lbd_black_1 "" G]' | tclsh
mkdir -p build/kit && for cell in buf_1 and2_1 a21o_1; do sed "s#\$PDK_ROOT#$PDK_ROOT#g" benches/kit_$cell.sp > build/kit/kit_$cell.sp; done
(cd build/kit && ngspice -b kit_buf_1.sp && ngspice -b kit_and2_1.sp && ngspice -b kit_a21o_1.sp)
signoff sim signoff/lbdomino.toml delay --corner tt_025C_1v80
(cd build/kit && sed 's/^cx x 0 5f/cx x 0 6f/' kit_buf_1.sp > kit_buf_1_6f.sp && ngspice -b kit_buf_1_6f.sp)
```

### Precharge and the mismatch aim

Neither buffer meets the specification's mismatch aim of 10% at tt, and both rows stand in signoff/pending. The architecture never slows evaluate to meet it.

The precharge of lbd_fbuf_1 charges the dynamic node and, through the evaluate fingers whose A is high, the foot node. Each precharge finger adds leakage on the node that must fall in sleep. Three fingers leave a budget of 4.5 at fs_100C_1v80, and the first drawn cells gave 470 ps with one finger and 292 ps with two (extracted, tt). The schematic sizing runs in benches/sizing reach 10% only with eight precharge fingers, where the budget falls to 0.89 and the node stalls in sleep, and where evaluate has slowed to 120 ps.

The precharge of lbd_buf_1 starts only when A, falling with CLK, drops below the threshold of the evaluate fingers, which fight the precharge until then. Five precharge fingers give 143.7 ps (three gave 169.8 ps, extracted, tt). The sizing runs reach 10% only with evaluate slowed past 100 ps on the schematic.

lbd_and2_1 and lbd_black_1 meet the aim after extraction (4.7% and 6.3% at tt), and the rows mismatch_lbd_and2_1 and mismatch_lbd_black_1 hold. Neither cell must discharge by leakage alone in sleep, so no sleep budget holds back their precharge fingers (see Device sizes). Extraction slows their evaluate more than their precharge, so their schematic figures miss the aim (22.4% and 18.9%) while the extracted ones, which the specification judges, meet it.

### Input noise margin

The input noise margin is the highest DC level on one data input, as a share of VDD, at which the output stays below 10% of VDD, with CLK high, the node precharged and the keeper on. The noise bench ramps the input from 0 to VDD over 2 µs and finds the level where the output crosses 10% of VDD. The other inputs hold the level that lets the ramped input discharge the node. Each input of lbd_and2_1 is ramped with the other high. GH of lbd_black_1 is ramped with PH and GL low, and each input of a stack (PH, GL, PL) with its partner in the stack high. The figure of a cell is the least over its inputs and outputs.

| Corner | lbd_fbuf_1 schematic | lbd_fbuf_1 extracted | lbd_buf_1 schematic | lbd_buf_1 extracted | lbd_and2_1 schematic | lbd_and2_1 extracted | lbd_black_1 schematic | lbd_black_1 extracted |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 36.58 | 36.78 | 39.12 | 39.12 | 38.74 | 38.95 | 39.84 | 40.16 |
| ss_100C_1v60 | 41.32 | 41.43 | 44.66 | 44.70 | 44.28 | 44.41 | 45.60 | 45.83 |
| ff_n40C_1v95 | 33.02 | 33.32 | 35.16 | 35.19 | 34.77 | 35.02 | 35.74 | 36.16 |
| sf_100C_1v80 | 29.32 | 29.48 | 31.87 | 31.86 | 31.66 | 31.87 | 33.00 | 33.22 |
| fs_100C_1v80 | 39.48 | 39.63 | 43.24 | 43.17 | 42.59 | 42.70 | 44.03 | 44.25 |

All figures are in % of VDD.

```
signoff sim signoff/lbdomino.toml noise --corner CORNER
signoff sim signoff/lbdomino.toml noise --corner CORNER --schematic
```

The bench measures every cell in one run, and the buffers' figures above come from the same runs as those of the new cells. Adding the new cells to the deck moved the buffers' figures by up to 0.06% of VDD, since every cell of the deck shares the simulator's time steps.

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

The budget is taken for lbd_fbuf_1 alone. The nodes of the other cells fall in sleep through inputs that rise with the outputs of the cells before them, which is why a static input of lbd_and2_1 or lbd_black_1 must come through lbd_fbuf_1 (see Cells and Sleep transient).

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

The bench benches/sleep_and2.sp does the same for lbd_and2_1 with A and B both low, the state that the rule of Cells forbids for a static input. It tightens the simulator's charge and current tolerances (`chgtol=1e-18`, `abstol=1e-15`), because dyn holds a few fC and leaks a few pA.

| Corner, 100 °C | dyn at 5 ms, schematic / extracted (% of VDD) | X at 5 ms (% of VDD) | dyn through 10%, schematic / extracted (µs) |
|---|---|---|---|
| tt_025C_1v80 | 1.2 / 1.2 | 100 | 581 / 850 |
| ss_100C_1v60 | 5.9 / 14.0 | 100 | 3873 / not within 5 ms |
| ff_n40C_1v95 | 0.39 / 0.39 | 100 | 123 / 185 |
| sf_100C_1v80 | 0.18 / 0.18 | 100 | 110 / 160 |
| fs_100C_1v80 | 90.2 / 90.4 | 100 | not within 5 ms |

```
signoff sim signoff/lbdomino.toml sleep_and2 --corner CORNER
signoff sim signoff/lbdomino.toml sleep_and2 --corner CORNER --schematic
```

X rises at every corner, because the NMOS sleep device cuts the pull-down whatever dyn does, and the row sleep_x_lbd_and2_1 holds. The row sleep_dyn_lbd_and2_1 misses at ss_100C_1v60 and fs_100C_1v80 after extraction and stands in signoff/pending as a listed miss. The node settles at tt, ff and sf, whereas the architecture's schematic probe of a footed AND2 stalled at tt, ss and ff (LB-Domino Library Architecture, section Cells). The rule for static inputs stands on the two corners that miss.

## Liberty and Verilog

### How the cells are characterised

The characteriser (char/char.tcl, with the cells and arcs in char/cells.tcl) simulates the netlists that `signoff extract` writes into build/extracted, which carry the wire resistance and capacitance of the layout. It runs exactly one ngspice session for each corner. The session loads a circuit for each cell in turn, holding one instance of the cell with a supply of its own, a source on every input and a load on every output, and sweeps every arc, input transition and load by altering the sources and the load between transient runs. A cell alone in its circuit takes only the time steps that its own edges need. In one circuit of all four cells in 18 slots, every transient took the steps of every slot and cost about four times as much. Each circuit loads the kit's combined models through the lines of the corner's section of libs.tech/combined/sky130.lib.spice, with every include made absolute, because ngspice spends about 8 s on a `.lib` call and longer on each further circuit that makes one. The four circuits load in about 2 s in all. The corners run side by side, never more at once than JOBS (`make lib`).

| Item | Value |
|---|---|
| corners | tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_100C_1v80, fs_100C_1v80 |
| input transition (ns, 20% to 80%) | 0.01, 0.04, 0.1, 0.3, 0.6, 1.0 |
| output load (pF) | 0.0005, 0.002, 0.005, 0.015, 0.05 |
| setup and hold grid (ns) | CLK transition 0.04, 0.1, 0.3 by data transition 0.04, 0.1, 0.3 |
| thresholds | 50% for delays, 20% and 80% for slews |
| input edge | a straight ramp from rail to rail over the transition divided by 0.6 |
| reference point | 0.1 ns and 0.005 pF, a point of the grid |

Every circuit runs with gmin of 1e-15 S, KLU and one thread. The settings below were chosen from the profile of the sessions, and each one that is looser than before was compared with the settings of the single circuit that came before (gear at trtol 0.15 and reltol 1e-4, steps of at most 20 ps, no device bypass, and leakage read 200 ns into the run). tests/views_char.tcl runs that comparison at every build of the views. It simulates every arc, capacitance and leakage run of the four cells at 1 ns and 0.5 fF, the grid point where looser settings moved the slews most, and the setup and hold of both buffers at 0.1 ns, once with each set of settings. It holds every delay within 1% or 0.5 ps, every slew within 2% or 0.5 ps, every supply charge within 2%, every capacitance within 1%, every leakage within 2% and every setup or hold within 1.5 ps of the earlier settings.

| Setting | Arcs, capacitance and leakage | Setup and hold searches |
|---|---|---|
| integration | gear | gear |
| reltol | 1e-4 | 1e-3 |
| trtol | 0.3 | 0.15 |
| largest time step | 200 ps | 100 ps |
| device bypass | on | on |

Leakage is the supply current at the end of a run of 1 ms with the state's inputs, read once more a decade earlier. The two readings must agree within 1% or 0.01 pA, or the build stops and names the state. The leakage runs set ngspice's current tolerance (abstol) to 1e-15 A, because its default of 1 pA is the size of the currents read. At ff_n40C_1v95, the single deck read one state of lbd_black_1 (CLK high, GH high, the others low) 200 ns into the run as 550 pW, while a node isolated by off devices was still settling, and the state leaks 84 pW. It read another (every input high) as 11.1 pW where the state leaks 10.4 pW. No node of that state moved after 200 ns in the single deck, and its supply current stopped within the default tolerance of the value.

Each session prints the transients and the wall and CPU seconds of each phase and of each cell, and keeps them in build/char/CORNER/profile.txt. `make test` adds up the CPU time of every step and projects the run onto two cores with scripts/projection.tcl.

The table gives the transients and CPU seconds of each phase in the run of `make lib` on 8 cores that wrote the committed Liberty. It took 7.5 min of wall time and 36.0 CPU min for the five corners, and lbd_black_1 took 28.6 of those minutes. The single deck that came before took 17 to 19 minutes of one core for each corner when it wrote the previous Liberty. In one instrumented run of it at tt_025C_1v80, loading the models took 25 s and its 30 arc transients of all 18 slots took 13 minutes.

| Corner | Loading (s) | Arcs | Capacitance | Leakage | Setup and hold | Session (s) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.2 | 570 in 106.2 s | 44 in 6.0 s | 33 in 5.8 s | 2044 in 290.2 s | 410.3 |
| ss_100C_1v60 | 2.4 | 570 in 106.0 s | 44 in 4.1 s | 33 in 4.6 s | 2233 in 319.6 s | 436.6 |
| ff_n40C_1v95 | 2.6 | 570 in 103.3 s | 44 in 4.2 s | 33 in 5.5 s | 2072 in 331.0 s | 446.6 |
| sf_100C_1v80 | 3.3 | 570 in 102.9 s | 44 in 4.1 s | 33 in 5.0 s | 2149 in 312.5 s | 427.8 |
| fs_100C_1v80 | 2.2 | 570 in 102.2 s | 44 in 4.2 s | 33 in 4.6 s | 2135 in 325.1 s | 438.3 |

The tables started at 5 by 5. The arcs check of the sign-off found bends past 0.3 ns of input transition, where a slow data edge has already turned on the evaluate fingers at its 50% point, and a simulation between the points (a run outside the project, at 0.2, 0.45, 0.6 and 0.8 ns) showed the 5 by 5 tables up to 11% fast at 0.6 ns. A point at 0.6 ns brought every delay between points within 3.5%, apart from the fall arc of lbd_buf_1, whose delay is close to zero at slow edges and is 2.3 ps (10%) fast at 0.8 ns and 1 fF.

| Cell | Arc | Liberty | Condition while taken |
|---|---|---|---|
| lbd_fbuf_1 | CLK rise to X rise | `rising_edge` | A high |
| lbd_fbuf_1 | CLK fall to X fall | `falling_edge` | A high, so the node was discharged |
| lbd_fbuf_1 | A rise to X rise | `combinational_rise` | CLK high |
| lbd_buf_1 | CLK fall to X fall | `falling_edge` | A fell earlier, while CLK was high, or A falls with CLK, edge for edge; at each point the state with the later delay |
| lbd_buf_1 | A rise to X rise | `combinational` | CLK high |
| lbd_buf_1 | A fall to X fall | `combinational` | CLK has just fallen, ending its 0.1 ns edge as A starts to fall |
| lbd_and2_1 | CLK rise to X rise | `rising_edge` | A and B high |
| lbd_and2_1 | CLK fall to X fall | `falling_edge` | A and B high, so the node was discharged |
| lbd_and2_1 | A rise to X rise | `combinational_rise` | CLK and B high |
| lbd_and2_1 | B rise to X rise | `combinational_rise` | CLK and A high |
| lbd_black_1 | CLK rise to G rise | `rising_edge` | PH, GL and PL high, so P rises as well |
| lbd_black_1 | CLK fall to G fall | `falling_edge` | GH, PH and GL high and PL low, so P stayed precharged |
| lbd_black_1 | GH rise to G rise | `combinational_rise` | CLK and GL high, PH low |
| lbd_black_1 | PH rise to G rise | `combinational_rise` | CLK, GL and PL high, so P rises as well |
| lbd_black_1 | GL rise to G rise | `combinational_rise` | CLK and PH high |
| lbd_black_1 | CLK rise to P rise | `rising_edge` | every data input high, so G rises as well |
| lbd_black_1 | CLK fall to P fall | `falling_edge` | PH and PL high, GH and GL low, so G stayed precharged |
| lbd_black_1 | PH rise to P rise | `combinational_rise` | CLK, GL and PL high |
| lbd_black_1 | PL rise to P rise | `combinational_rise` | CLK and PH high |

The function of lbd_fbuf_1 is `(A&CLK)`, that of lbd_and2_1 `(A&B&CLK)`, and those of lbd_black_1 `((GH|(PH&GL))&CLK)` for G and `(PH&PL&CLK)` for P. The function of lbd_buf_1 is `(A)`, and its sign-off entry adds `CLK | !A` to the legal inputs, because A must be low whenever CLK is low (design review R2). Its output rises with A while CLK is high. It falls as CLK falls when A fell earlier, while CLK was high, or falls together with CLK, and it falls with A when A falls after CLK, which is how the precharge travels down a footless chain. lbd_buf_1 therefore has a `falling_edge` arc from CLK beside its arc from A, and a timing tool takes the later of the two. The CLK fall arc is taken in both states, and the Liberty keeps at each point the delay, slew and energy of the state whose delay is later. Neither state is later everywhere: at the reference point at tt_025C_1v80, X falls 145.8 ps after CLK with A fallen before and 143.5 ps with A falling together with CLK, and at the five corners the two differ by up to 43 ps at other points (the run of `make lib` that wrote the committed Liberty). lbd_buf_1 has no `rising_edge` arc, because X is low when CLK rises in legal use, and signoff/pending lists that arc as a miss with this reason. The A fall arc is taken with the shortest fight between the precharge and the evaluate fingers that a chain can give, so at slow input edges the precharge can win before A reaches its midpoint and the delay is negative (down to −45 ps at 1 ns and 0.5 fF, typical). The precharge figure of the delay bench (143.7 ps) is the CLK fall with A falling together with CLK (see Figures at the reference point).

The arcs of lbd_and2_1 and lbd_black_1 are taken with the other inputs at the levels that let the measured input control its output, in the slowest such state of a schematic probe at 0.1 ns and 5 fF and at 1 ns and 50 fF. The two halves of lbd_black_1 share their foot, so its CLK rise and PH arcs are slowest with the other output evaluating as well, and their energies hold both outputs. Its CLK fall arcs are slowest with the other half precharged, which the characteriser sets with a precharge and an evaluation before the measured edge. The delay bench takes each of these states among its cases, except the CLK rise of P, which it takes with GH low. The bench and the Liberty therefore take the slowest G precharge in the same state, GH, PH and GL high with PL low, and give 179.2 ps and 178.7 ps at the reference point at tt_025C_1v80 (see Delays and Figures at the reference point).

Every data pin has a setup and a hold against CLK. The characteriser moves the data edge against the CLK edge and halves the offset until it is known to 1 ps. At the first point of a check's grid it halves ten times between −0.5 and 0.5 ns, after checking that the two ends of that range fail and pass. At every later point it first tries two ends 16 ps either side of the offset that the points before predict (the point before in the row or column, a line through the two before, or a plane through three), and halves five times when they fail and pass. Where they do not, it searches the whole range. A run fails when any output of the cell rises above 10% of VDD in the window that the check guards.

Each check is taken with the other inputs at levels that keep every output low unless the data pin decides it. PH of lbd_black_1 decides an output in three such states: with GL high and PL low (G), with PL high and GL low (P), and with both high (G and P). Its setup and hold are taken in all three, and the Liberty keeps the latest of them at each point of the grid. With one of GL and PL low, the whole current of PH reaches one dynamic node instead of being shared by two, so both checks are later there. At the reference point at tt_025C_1v80, the PH hold is −70.7 ps with GL and PL high, −57.9 ps with GL alone and −55.9 ps with PL alone, and the PH setup is −103.7, −98.8 and −102.7 ps (the run of `make lib` that wrote the committed Liberty). GH decides G, with P low, in five such states: with PH, GL and PL low, with GL high, with PL high, with GL and PL high, and with PH high and GL and PL low. Its setup and hold are taken in all five, and the Liberty keeps the latest of them at each point of the grid. At the reference point the GH hold is latest with PH high at all five corners, 4 to 8 ps later than with PH, GL and PL low. At tt_025C_1v80 it is −49.7 ps with PH, GL and PL low and with PL high alone, −57.5 ps with GL high, with or without PL, and −42.8 ps with PH high. The GH setup there is −106.5 ps with PH, GL and PL low and with PL high alone, −111.4 ps with GL high, with or without PL, and −113.4 ps with PH high (the run of `make lib` that wrote the committed Liberty).

| Cell | Check | Liberty | The data edge must | Window of the 10% limit |
|---|---|---|---|---|
| lbd_fbuf_1 | setup | `setup_rising`, `fall_constraint` | fall before CLK rises | after the CLK edge |
| lbd_fbuf_1 | hold | `hold_falling`, `rise_constraint` | rise after CLK falls | the whole run |
| lbd_buf_1 | setup | `setup_rising`, `fall_constraint` | fall before CLK rises, so that the node precharges | the end of the run |
| lbd_buf_1 | hold | `hold_rising`, `rise_constraint` | rise after CLK rises | while CLK is low |
| lbd_and2_1, lbd_black_1 | setup of each data pin | `setup_rising`, `fall_constraint` | fall before CLK rises | after the CLK edge |
| lbd_and2_1, lbd_black_1 | hold of each data pin | `hold_falling`, `rise_constraint` | rise after CLK falls | the whole run |

A negative setup or hold means that the data edge may come that much after (setup) or before (hold) the CLK edge. The arcs check of the sign-off does not simulate these checks, nor the A fall arc, the CLK fall arc and the energy of lbd_buf_1, because the legal inputs never put a data edge near a CLK edge. They stand in signoff/pending as a 'tool:' row. tests/views_char.tcl compares the A fall arc, the A rise energy and the CLK fall arc of lbd_buf_1 (delay, slew and energy, in both its states) with a hand-written deck at tt_025C_1v80, and simulates each setup and hold of the buffers 3 ps either side of its limit. tests/views_constraints.tcl does the same for every setup and hold of lbd_and2_1 and lbd_black_1 at tt_025C_1v80, watching both G and P of the black cell. It also runs the PH checks in each of their three states and the GH checks in each of their five at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95. Every state must pass 3 ps inside the Liberty, and the latest state of each check must fail 3 ps outside it.

Pin capacitance is the charge that the input's source delivers over a full edge, divided by the swing, at the reference point. `rise_capacitance` and `fall_capacitance` are the larger of the states in char/cells.tcl (for the buffers, CLK with A low and high and A with CLK low and high), and `capacitance` the larger of the two. SLEEP is measured rising and SLEEP_B falling with CLK high and every data input low. Leakage is the supply current of each awake state at the end of a run, and `cell_leakage_power` is the mean of the states. The energy of an arc is what its supply delivers from the input edge to the end of the run, less the leakage over that time and, when X rises, less the energy that charges the load (C V²).

The Verilog models (verilog/) are written by char/verilog.tcl from the hand-written models in cells/CELL/model.v. Each `specify` path takes its delay from the typical Liberty at the reference point: `(posedge CLK => (X : CLK))` and `(negedge CLK => (X : CLK))` for the CLK arcs of lbd_fbuf_1 and lbd_and2_1, the same with G and P for lbd_black_1, `(negedge CLK => (X : CLK))` alone for lbd_buf_1, and `(A => X)` or `(GH => G)` for the data arcs, with one value where the arc has one edge. The setups and holds are not in the models, because the simulators that read them ignore timing checks.

### Figures at the reference point

The tables below are printed by `tclsh char/figures.tcl`, which reads the typical Liberty (lib/lbdomino__tt_025C_1v80.lib, written by `make lib`) and the kit's typical Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib under the kit's libs.ref). Delays, slews and energies are taken at 0.1 ns input transition and 5 fF load, and setups and holds with both CLK and the data pin at 0.1 ns. Both are points of the grid of the domino tables, and the kit's tables are interpolated bilinearly. The kit cells are those of the speed ratios (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__and2_1 and sky130_fd_sc_hd__a21o_1), and the rows marked slower or slowest repeat, for each edge, the arc of the input that the ratios use (see Speed against the kit). After you rebuild the Liberty, refresh the tables with `tclsh char/figures.tcl --update doc/datasheet.md`. tests/test_figures.tcl fails while they differ from what the script prints.

<!-- figures.tcl begin -->

| Cell | Library | Area (µm²) |
|---|---|---|
| lbd_fbuf_1 | lbdomino__tt_025C_1v80 | 32.5310 |
| lbd_buf_1 | lbdomino__tt_025C_1v80 | 23.7730 |
| lbd_and2_1 | lbdomino__tt_025C_1v80 | 42.5410 |
| lbd_black_1 | lbdomino__tt_025C_1v80 | 66.3140 |
| sky130_fd_sc_hd__buf_1 | sky130_fd_sc_hd__tt_025C_1v80 | 3.7536 |
| sky130_fd_sc_hd__and2_1 | sky130_fd_sc_hd__tt_025C_1v80 | 6.2560 |
| sky130_fd_sc_hd__a21o_1 | sky130_fd_sc_hd__tt_025C_1v80 | 7.5072 |

| Cell | Pin | Capacitance (fF) | Rise (fF) | Fall (fF) |
|---|---|---|---|---|
| lbd_fbuf_1 | CLK | 7.910 | 7.910 | 7.809 |
| lbd_fbuf_1 | A | 5.785 | 5.785 | 2.922 |
| lbd_fbuf_1 | SLEEP | 1.446 |  |  |
| lbd_fbuf_1 | SLEEP_B | 1.383 |  |  |
| lbd_buf_1 | CLK | 6.883 | 6.883 | 6.864 |
| lbd_buf_1 | A | 3.471 |  |  |
| lbd_buf_1 | SLEEP | 1.479 |  |  |
| lbd_buf_1 | SLEEP_B | 2.668 |  |  |
| lbd_and2_1 | CLK | 27.112 | 27.112 | 26.813 |
| lbd_and2_1 | A | 4.012 | 4.012 | 2.085 |
| lbd_and2_1 | B | 4.088 | 4.088 | 3.163 |
| lbd_and2_1 | SLEEP | 1.459 |  |  |
| lbd_and2_1 | SLEEP_B | 2.674 |  |  |
| lbd_black_1 | CLK | 26.954 | 26.954 | 26.700 |
| lbd_black_1 | GH | 1.845 | 1.845 | 1.101 |
| lbd_black_1 | PH | 7.744 | 7.744 | 5.793 |
| lbd_black_1 | GL | 3.142 | 3.142 | 1.691 |
| lbd_black_1 | PL | 3.104 | 3.104 | 1.652 |
| lbd_black_1 | SLEEP | 2.837 |  |  |
| lbd_black_1 | SLEEP_B | 3.573 |  |  |
| sky130_fd_sc_hd__buf_1 | A | 2.103 | 2.191 | 2.015 |
| sky130_fd_sc_hd__and2_1 | A | 1.462 | 1.492 | 1.431 |
| sky130_fd_sc_hd__and2_1 | B | 1.496 | 1.560 | 1.431 |
| sky130_fd_sc_hd__a21o_1 | A1 | 2.392 | 2.471 | 2.313 |
| sky130_fd_sc_hd__a21o_1 | A2 | 2.334 | 2.434 | 2.233 |
| sky130_fd_sc_hd__a21o_1 | B1 | 2.420 | 2.594 | 2.246 |

| Cell | From | Timing type | To | Delay (ps) | Slew (ps) |
|---|---|---|---|---|---|
| lbd_fbuf_1 | CLK | rising_edge | X rise | 110.682 | 44.400 |
| lbd_fbuf_1 | CLK | falling_edge | X fall | 236.062 | 71.943 |
| lbd_fbuf_1 | A | combinational_rise | X rise | 94.537 | 45.073 |
| lbd_buf_1 | CLK | falling_edge | X fall | 145.833 | 38.780 |
| lbd_buf_1 | A | combinational | X rise | 89.662 | 44.493 |
| lbd_buf_1 | A | combinational | X fall | 69.658 | 39.691 |
| lbd_and2_1 | CLK | rising_edge | X rise | 153.778 | 55.774 |
| lbd_and2_1 | CLK | falling_edge | X fall | 146.232 | 43.198 |
| lbd_and2_1 | A | combinational_rise | X rise | 135.865 | 55.728 |
| lbd_and2_1 | B | combinational_rise | X rise | 141.330 | 56.127 |
| lbd_black_1 | CLK | rising_edge | G rise | 167.982 | 71.957 |
| lbd_black_1 | CLK | falling_edge | G fall | 178.728 | 43.259 |
| lbd_black_1 | GH | combinational_rise | G rise | 153.497 | 72.364 |
| lbd_black_1 | PH | combinational_rise | G rise | 157.252 | 72.017 |
| lbd_black_1 | GL | combinational_rise | G rise | 145.093 | 71.510 |
| lbd_black_1 | CLK | rising_edge | P rise | 168.562 | 66.832 |
| lbd_black_1 | CLK | falling_edge | P fall | 163.091 | 41.309 |
| lbd_black_1 | PH | combinational_rise | P rise | 150.248 | 66.691 |
| lbd_black_1 | PL | combinational_rise | P rise | 140.577 | 66.445 |
| sky130_fd_sc_hd__buf_1 | A | combinational | X rise | 113.510 | 70.925 |
| sky130_fd_sc_hd__buf_1 | A | combinational | X fall | 122.294 | 39.477 |
| sky130_fd_sc_hd__and2_1 | A | combinational | X rise | 144.245 | 67.362 |
| sky130_fd_sc_hd__and2_1 | A | combinational | X fall | 166.947 | 44.192 |
| sky130_fd_sc_hd__and2_1 | B | combinational | X rise | 145.951 | 67.291 |
| sky130_fd_sc_hd__and2_1 | B | combinational | X fall | 186.034 | 45.512 |
| sky130_fd_sc_hd__and2_1 | B (slower of A, B) | combinational | X rise | 145.951 | 67.291 |
| sky130_fd_sc_hd__and2_1 | B (slower of A, B) | combinational | X fall | 186.034 | 45.512 |
| sky130_fd_sc_hd__a21o_1 | A1 | combinational | X rise | 129.939 | 56.709 |
| sky130_fd_sc_hd__a21o_1 | A1 | combinational | X fall | 183.315 | 41.925 |
| sky130_fd_sc_hd__a21o_1 | A2 | combinational | X rise | 133.403 | 56.652 |
| sky130_fd_sc_hd__a21o_1 | A2 | combinational | X fall | 203.911 | 43.716 |
| sky130_fd_sc_hd__a21o_1 | B1 | combinational | X rise | 104.411 | 54.567 |
| sky130_fd_sc_hd__a21o_1 | B1 | combinational | X fall | 180.246 | 43.630 |
| sky130_fd_sc_hd__a21o_1 | A2 (slowest of A1, A2, B1) | combinational | X rise | 133.403 | 56.652 |
| sky130_fd_sc_hd__a21o_1 | A2 (slowest of A1, A2, B1) | combinational | X fall | 203.911 | 43.716 |

| Cell | From | Timing type | To | Energy (fJ) |
|---|---|---|---|---|
| lbd_fbuf_1 | CLK | rising_edge | X rise | 21.748 |
| lbd_fbuf_1 | CLK | falling_edge | X fall | 67.554 |
| lbd_fbuf_1 | A | combinational_rise | X rise | 30.605 |
| lbd_buf_1 | CLK | falling_edge | X fall | 56.704 |
| lbd_buf_1 | A | combinational | X rise | 32.061 |
| lbd_buf_1 | A | combinational | X fall | 79.047 |
| lbd_and2_1 | CLK | rising_edge | X rise | 2.146 |
| lbd_and2_1 | CLK | falling_edge | X fall | 130.890 |
| lbd_and2_1 | A | combinational_rise | X rise | 47.683 |
| lbd_and2_1 | B | combinational_rise | X rise | 47.982 |
| lbd_black_1 | CLK | rising_edge | G rise | 16.237 |
| lbd_black_1 | CLK | falling_edge | G fall | 125.313 |
| lbd_black_1 | GH | combinational_rise | G rise | 34.539 |
| lbd_black_1 | PH | combinational_rise | G rise | 63.457 |
| lbd_black_1 | GL | combinational_rise | G rise | 34.115 |
| lbd_black_1 | CLK | rising_edge | P rise | 15.845 |
| lbd_black_1 | CLK | falling_edge | P fall | 117.812 |
| lbd_black_1 | PH | combinational_rise | P rise | 63.457 |
| lbd_black_1 | PL | combinational_rise | P rise | 37.344 |
| sky130_fd_sc_hd__buf_1 | A | combinational | X rise | 12.308 |
| sky130_fd_sc_hd__buf_1 | A | combinational | X fall | 3.532 |
| sky130_fd_sc_hd__and2_1 | A | combinational | X rise | 16.623 |
| sky130_fd_sc_hd__and2_1 | A | combinational | X fall | 1.687 |
| sky130_fd_sc_hd__and2_1 | B | combinational | X rise | 17.117 |
| sky130_fd_sc_hd__and2_1 | B | combinational | X fall | 3.319 |
| sky130_fd_sc_hd__a21o_1 | A1 | combinational | X rise | 20.142 |
| sky130_fd_sc_hd__a21o_1 | A1 | combinational | X fall | 4.047 |
| sky130_fd_sc_hd__a21o_1 | A2 | combinational | X rise | 20.539 |
| sky130_fd_sc_hd__a21o_1 | A2 | combinational | X fall | 7.164 |
| sky130_fd_sc_hd__a21o_1 | B1 | combinational | X rise | 15.475 |
| sky130_fd_sc_hd__a21o_1 | B1 | combinational | X fall | 5.929 |

| Cell | Figure | When | Leakage (pW) |
|---|---|---|---|
| lbd_fbuf_1 | cell_leakage_power |  | 649.263 |
| lbd_fbuf_1 | leakage_power | !CLK&!A | 858.483 |
| lbd_fbuf_1 | leakage_power | CLK&!A | 872.869 |
| lbd_fbuf_1 | leakage_power | CLK&A | 1.753 |
| lbd_fbuf_1 | leakage_power | !CLK&A | 863.948 |
| lbd_buf_1 | cell_leakage_power |  | 471.793 |
| lbd_buf_1 | leakage_power | !CLK&!A | 706.502 |
| lbd_buf_1 | leakage_power | CLK&!A | 706.503 |
| lbd_buf_1 | leakage_power | CLK&A | 2.375 |
| lbd_and2_1 | cell_leakage_power |  | 721.593 |
| lbd_and2_1 | leakage_power | !CLK&!A&!B | 858.181 |
| lbd_and2_1 | leakage_power | CLK&!A&!B | 858.446 |
| lbd_and2_1 | leakage_power | CLK&!A&B | 867.729 |
| lbd_and2_1 | leakage_power | CLK&A&!B | 865.688 |
| lbd_and2_1 | leakage_power | CLK&A&B | 8.411 |
| lbd_and2_1 | leakage_power | !CLK&A&B | 871.102 |
| lbd_black_1 | cell_leakage_power |  | 566.599 |
| lbd_black_1 | leakage_power | !CLK&!GH&!PH&!GL&!PL | 859.008 |
| lbd_black_1 | leakage_power | !CLK&GH&PH&GL&!PL | 869.809 |
| lbd_black_1 | leakage_power | !CLK&!GH&PH&!GL&PL | 869.455 |
| lbd_black_1 | leakage_power | !CLK&GH&PH&GL&PL | 869.970 |
| lbd_black_1 | leakage_power | CLK&!GH&!PH&!GL&!PL | 862.970 |
| lbd_black_1 | leakage_power | CLK&!GH&!PH&!GL&PL | 868.315 |
| lbd_black_1 | leakage_power | CLK&!GH&!PH&GL&!PL | 868.313 |
| lbd_black_1 | leakage_power | CLK&!GH&!PH&GL&PL | 873.668 |
| lbd_black_1 | leakage_power | CLK&!GH&PH&!GL&!PL | 876.733 |
| lbd_black_1 | leakage_power | CLK&!GH&PH&!GL&PL | 442.817 |
| lbd_black_1 | leakage_power | CLK&!GH&PH&GL&!PL | 438.949 |
| lbd_black_1 | leakage_power | CLK&!GH&PH&GL&PL | 5.035 |
| lbd_black_1 | leakage_power | CLK&GH&!PH&!GL&!PL | 432.064 |
| lbd_black_1 | leakage_power | CLK&GH&!PH&!GL&PL | 437.419 |
| lbd_black_1 | leakage_power | CLK&GH&!PH&GL&!PL | 432.065 |
| lbd_black_1 | leakage_power | CLK&GH&!PH&GL&PL | 437.418 |
| lbd_black_1 | leakage_power | CLK&GH&PH&!GL&!PL | 438.951 |
| lbd_black_1 | leakage_power | CLK&GH&PH&!GL&PL | 5.036 |
| lbd_black_1 | leakage_power | CLK&GH&PH&GL&!PL | 438.950 |
| lbd_black_1 | leakage_power | CLK&GH&PH&GL&PL | 5.036 |
| sky130_fd_sc_hd__buf_1 | cell_leakage_power |  | 1.181 |
| sky130_fd_sc_hd__buf_1 | leakage_power | A | 1.181 |
| sky130_fd_sc_hd__buf_1 | leakage_power | !A | 1.181 |
| sky130_fd_sc_hd__and2_1 | cell_leakage_power |  | 2.665 |
| sky130_fd_sc_hd__and2_1 | leakage_power | !A&B | 3.172 |
| sky130_fd_sc_hd__and2_1 | leakage_power | !A&!B | 2.844 |
| sky130_fd_sc_hd__and2_1 | leakage_power | A&B | 1.474 |
| sky130_fd_sc_hd__and2_1 | leakage_power | A&!B | 3.170 |
| sky130_fd_sc_hd__a21o_1 | cell_leakage_power |  | 5.903 |
| sky130_fd_sc_hd__a21o_1 | leakage_power | !A1&!A2&B1 | 3.302 |
| sky130_fd_sc_hd__a21o_1 | leakage_power | !A1&!A2&!B1 | 10.982 |
| sky130_fd_sc_hd__a21o_1 | leakage_power | !A1&A2&B1 | 3.302 |
| sky130_fd_sc_hd__a21o_1 | leakage_power | !A1&A2&!B1 | 11.414 |
| sky130_fd_sc_hd__a21o_1 | leakage_power | A1&!A2&B1 | 3.302 |
| sky130_fd_sc_hd__a21o_1 | leakage_power | A1&!A2&!B1 | 11.213 |
| sky130_fd_sc_hd__a21o_1 | leakage_power | A1&A2&B1 | 0.623 |
| sky130_fd_sc_hd__a21o_1 | leakage_power | A1&A2&!B1 | 3.086 |

| Cell | Pin | Timing type | Related pin | Constraint (ps) |
|---|---|---|---|---|
| lbd_fbuf_1 | A fall | setup_rising | CLK | -78.711 |
| lbd_fbuf_1 | A rise | hold_falling | CLK | -46.156 |
| lbd_buf_1 | A fall | setup_rising | CLK | 69.242 |
| lbd_buf_1 | A rise | hold_rising | CLK | -76.867 |
| lbd_and2_1 | A fall | setup_rising | CLK | -117.282 |
| lbd_and2_1 | A rise | hold_falling | CLK | -46.203 |
| lbd_and2_1 | B fall | setup_rising | CLK | -101.008 |
| lbd_and2_1 | B rise | hold_falling | CLK | -56.969 |
| lbd_black_1 | GH fall | setup_rising | CLK | -106.540 |
| lbd_black_1 | GH rise | hold_falling | CLK | -42.805 |
| lbd_black_1 | PH fall | setup_rising | CLK | -98.773 |
| lbd_black_1 | PH rise | hold_falling | CLK | -55.899 |
| lbd_black_1 | GL fall | setup_rising | CLK | -116.352 |
| lbd_black_1 | GL rise | hold_falling | CLK | -42.156 |
| lbd_black_1 | PL fall | setup_rising | CLK | -118.306 |
| lbd_black_1 | PL rise | hold_falling | CLK | -44.109 |

<!-- figures.tcl end -->

A pin whose rise and fall capacitances are equal has only its `capacitance` listed. The rise capacitance of A in lbd_fbuf_1 is well above its fall capacitance, because A discharges the node when it rises with CLK high. PH of lbd_black_1 draws the most of any data pin, because it gates a device in both stacks. CLK of lbd_and2_1 and lbd_black_1 draws several times as much as CLK of a buffer, because it drives fourteen precharge fingers and a wide foot.

A domino arc's energy includes the precharge or discharge of the dynamic node and the fight of the keeper, which is why the falling arcs, which recharge the node, cost most. The CLK rise and PH arcs of lbd_black_1 are taken with both outputs rising (see How the cells are characterised), so each of their G and P rows holds the energy of both halves, and the two must not be added. The kit's figures are its `internal_power` tables as given. They are taken on another basis, which goes negative at large loads, so compare them as orders of size only.

The leakage of an awake domino cell is several hundred times the kit's, because the lvt evaluate fingers of a precharged node stand off the full supply. The evaluated state, in which every dynamic node is low as sleep leaves it, leaks least. Three states of lbd_black_1 evaluate both halves (G and P high). A state of lbd_black_1 with one half evaluated leaks about half as much as a state with neither. Leakage at the other corners is in their Liberty files.

The setup of lbd_buf_1 is the time its node needs to precharge once A has fallen, so it sets the shortest CLK low phase of a footless stage. Its hold is taken against the CLK rise (`hold_rising`), and the holds of the footed cells against the CLK fall. The checks of lbd_and2_1 and lbd_black_1 read as those of lbd_fbuf_1, and every data input of these cells may fall after CLK rises and rise before CLK falls.

### SLEEP capacitance by hand

The sign-off cannot toggle SLEEP in a legal state, so the Liberty's SLEEP and SLEEP_B figures are checked against a hand calculation. For every device gated by the pin, benches/gatecap.tcl adds the oxide capacitance of W times L and the gate-source and gate-drain overlap along W, with the oxide thickness, permittivity and overlap parameters of the device's bin read from the kit's model files.

| Cell, pin | Device | Hand (fF) | Liberty (fF) | Liberty over hand |
|---|---|---|---|---|
| lbd_fbuf_1 SLEEP | MKS, pfet_01v8_hvt 0.84 / 0.25 | 1.814 | 1.446 | 0.80 |
| lbd_fbuf_1 SLEEP_B | MSN, nfet_01v8 2 × 0.42 / 0.15 | 1.460 | 1.383 | 0.95 |
| lbd_buf_1 SLEEP | MKS, pfet_01v8_hvt 0.84 / 0.25 | 1.814 | 1.479 | 0.82 |
| lbd_buf_1 SLEEP_B | MSN, nfet_01v8 3 × 0.60 / 0.15 | 3.129 | 2.668 | 0.85 |
| lbd_and2_1 SLEEP | MKS, pfet_01v8_hvt 0.84 / 0.25 | 1.814 | 1.459 | 0.80 |
| lbd_and2_1 SLEEP_B | MSN, nfet_01v8 3 × 0.60 / 0.15 | 3.129 | 2.674 | 0.85 |
| lbd_black_1 SLEEP | MKS_G and MKS_P, pfet_01v8_hvt 0.84 / 0.25 each | 3.628 | 2.837 | 0.78 |
| lbd_black_1 SLEEP_B | MSN, nfet_01v8 4 × 0.60 / 0.15 | 4.173 | 3.573 | 0.86 |

```
tclsh benches/gatecap.tcl tt CELL SLEEP SLEEP_B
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

The decks benches/sizing/and2_speed.sp and benches/sizing/black_speed.sp do the same for lbd_and2_1 and lbd_black_1 at the reference point. They sweep the stack, foot and precharge fingers, the keeper length, the output stage and the NMOS sleep fingers, and scale an estimate of the wiring capacitance with the estimated width of the cell. One column of each deck holds the drawn sizing. For lbd_and2_1 (the last column) the deck gives 111.0 ps from CLK, 105.3 ps from A, 107.0 ps from B and 130.4 ps of precharge, a mismatch of 14.9%, and a noise margin of 38.8% of VDD. The deck's wiring is capacitance alone, and the extraction of the drawn cell, with wire resistance, gives 153.7, 135.0, 140.4 and 146.5 ps (see Delays).

## Footing of the black cell

The architecture first planned lbd_black_1 as footless and left the footing to a chain on the schematic, because the footless precharge ripple was expected to decide the carry tree's clock period. The deck benches/footing/chain.sp builds the critical path of the carry tree twice, once with footless and once with footed black cells. Each path has an entry lbd_fbuf_1 (the committed schematic), a provisional footed AND2 and five black levels, each of which takes the level before on GL with PH high. Every net carries the GH input of one more black cell and 3 fF of wire, and each cell written in the deck carries 2 fF on its dynamic nodes and 1.5 fF on its outputs. The footed black cell of the study shares one foot between its halves.

The study used its own sizing, not the final one of Device sizes: four fingers per stack device, three GH fingers, six foot fingers and three precharge fingers per half, with every lvt finger 0.59 µm wide. Run it at tt from a scratch folder whose .spiceinit holds `set ngbehavior=hsa`, with ROOT the repository root:

```
sed 's/^M/XM/' $ROOT/cells/lbd_fbuf_1/lbd_fbuf_1.cdl > lbd_fbuf_1.spice
ngspice -b $ROOT/benches/footing/chain.sp
```

The deck measures the evaluate wave from the CLK rise to the rise of the last level. It then finds the shortest low phase of CLK (50% to 50%) after which every level stays below 10% of VDD for 2 ns from the next CLK rise. The search checks that 0.1 ns fails and 3 ns passes, then halves the interval twelve times. The high phase needs the evaluate wave and 0.1 ns allowed for the setup of the capturing flop, and the least period is the sum of the two phases.

| Black cell | Evaluate wave (ps) | High phase (ps) | Low phase (ps) | Least period (ns) |
|---|---|---|---|---|
| footless | 571 | 671 | 708, the precharge ripple through the levels | 1.38 |
| footed, one shared foot | 598 | 698 | 298, set by the AND2 | 1.00 |

The footed chain evaluates 27 ps later through its longer stacks but precharges every level at once. Its black levels fall below 10% of VDD 282 to 287 ps after the CLK fall, and the AND2 before them takes longest. The footed cell saves about 0.38 ns of clock period, so lbd_black_1 is footed.

The deck also prints lone black cells of the study's sizing at the reference point, with GL and PL rising together while PH is high, and the footed cell once more from CLK with every input but GH high.

| Lone cell, study sizing | G (ps) | P (ps) |
|---|---|---|
| footless, evaluate from GL and PL | 85.9 | 83.8 |
| footless, precharge | 159.1 | 153.2 |
| footed, evaluate from GL and PL | 92.1 | 89.5 |
| footed, evaluate from CLK | 107.5 | 105.7 |
| footed, precharge | 167.0 | 158.0 |
