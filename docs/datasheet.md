# rowdomino cell datasheet

The rowdomino cells are leakage-biased domino gates for SKY130 that place in the 2.72 µm rows of sky130_fd_sc_hd. Each cell is a domino gate with two sleep devices added. An hvt PMOS feeds the keeper, and an NMOS sits in series with the static output pull-down. When you hold CLK high and assert SLEEP (SLEEP_B low), leakage through the evaluate stack discharges the dynamic node and the static output rises, so the block settles in its lowest-leakage state whatever the input vector. The circuit comes from "Leakage-Biased Domino Circuits for Dynamic Fine-Grain Leakage Reduction" (section Leakage-Biased Domino).

## Cells

| Cell | Function while awake | Footing |
|---|---|---|
| lbd_fbuf_1 | X = A | footed |
| lbd_buf_1 | X = A | footless |

Both cells have the ports `CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X`, in that order.

| Pin | Direction | Meaning |
|---|---|---|
| CLK | input | precharge while low, evaluate while high |
| A | input | data, rising only while CLK is high |
| SLEEP | input | high to sleep |
| SLEEP_B | input | low to sleep, the complement of SLEEP |
| X | output | static domino output |
| VPWR, VGND | supply | rails |
| VPB, VNB | bias | n-well and p-substrate |

The footed lbd_fbuf_1 accepts a static input. The footless lbd_buf_1 requires A to be low whenever CLK is low, which holds when another domino cell drives it.

## Schematic sizing

Every figure in this section was simulated on the hand-written CDL schematics with `signoff sim --schematic`, before the cells were drawn. The schematics carry no diffusion areas, so junction leakage and wiring capacitance are missing from them. The figures after extraction will differ, and these schematic figures must not be quoted as the cells' ratings.

### Device sizes

| Device | Model | lbd_fbuf_1 W/L (µm) | lbd_buf_1 W/L (µm) |
|---|---|---|---|
| MPRE, precharge | sky130_fd_pr__pfet_01v8_hvt | 1.0 / 0.25 | 1.0 / 0.25 |
| MKS, PMOS sleep device | sky130_fd_pr__pfet_01v8_hvt | 0.42 / 0.25 | 0.42 / 0.25 |
| MKEEP, keeper | sky130_fd_pr__pfet_01v8_hvt | 0.84 / 1.0 | 0.84 / 1.0 |
| MEVAL, evaluate | sky130_fd_pr__nfet_01v8_lvt | 0.65 / 0.5 | 0.65 / 0.15 |
| MFOOT, foot | sky130_fd_pr__nfet_01v8_lvt | 0.65 / 0.15 | none |
| MUP, static pull-up | sky130_fd_pr__pfet_01v8 | 0.61 / 0.15 | 0.56 / 0.15 |
| MDN, static pull-down | sky130_fd_pr__nfet_01v8 | 0.65 / 0.15 | 0.65 / 0.15 |
| MSN, NMOS sleep device | sky130_fd_pr__nfet_01v8 | 0.65 / 0.15 | 0.65 / 0.15 |

Every device is a single finger. In lbd_fbuf_1, MEVAL, MFOOT, MDN and MSN share one width, so that the layout can place them on one diffusion strip.

The sizes follow the method of the paper (section Evaluation Methodology). The keeper is the weakest that the layout allows (W 0.84 µm, L 1.0 µm). It still holds the node against evaluate leakage at ff, and the buffers have no inner node on the evaluate path that could share charge with the dynamic node while it must hold. The precharge device and the static inverter were then sized against the evaluate stack until the precharge and evaluate delays were equal at the reference point. The precharge device is at its widest, so the balance is set by the width of MUP.

Three choices are less usual:

- MEVAL of lbd_fbuf_1 is 0.5 µm long. At ss and 100 °C the off current of nfet_01v8_lvt rises with length up to about 0.5 µm, and ss has the least evaluate leakage of the three corners (compare the two pull-down columns of the budget table below). The slower evaluation is absorbed by the delay balance.
- MKS is 0.25 µm long rather than long. With a long MKS the keeper path is so weak that halving the keeper moves the noise margin of lbd_buf_1 at ff by no more than the rounding of the rated noise margin, so the keeper fault could pass. The shorter MKS roughly doubles that movement.
- No pfet_01v8_hvt of W 0.42 µm may have an L from 0.4 µm to 0.6 µm (lengths just outside this range were not tried). At ss these model bins are broken (negative Dsub and Pclm). The sign-off start-up file sets `ng_nomodcheck`, so such a device simulates without an error and gives nonsense currents. The budget bench runs ngspice with the model check on, so it fails on such a device at the node.

### Sleep leakage budget

In sleep the dynamic node of lbd_fbuf_1 must fall by leakage alone. Its off evaluate path (A low, CLK high, so the foot is on) must leak at least three times as much as the precharge device and the keeper path's PMOS sleep device together, with the node at 10% of VDD, at every corner at 100 °C. The keeper is taken as fully on, so the sleep device is biased alone with its drain at the node.

The bench script benches/budget.tcl reads the netlist that signoff passes it, finds the devices on the node `dyn`, and writes a DC deck that biases each leaking branch on its own. It prints the currents in pA and the ratio. lbd_buf_1 is given for information only, because in the tree its input rises in sleep and its node discharges through the evaluate device when it is on.

| Corner, at 100 °C | lbd_fbuf_1 pull-down (pA) | lbd_buf_1 pull-down (pA) | pull-ups, both cells (pA) | budget_lbd_fbuf_1 | budget_lbd_buf_1 |
|---|---|---|---|---|---|
| tt_025C_1v80 | 12.91 | 13.65 | 0.701 | 18.4 | 19.5 |
| ss_100C_1v60 | 5.533 | 2.936 | 0.177 | 31.2 | 16.5 |
| ff_n40C_1v95 | 29.44 | 63.02 | 2.095 | 14.1 | 30.1 |

The ratio holds the limit of 3 at every corner on the schematic. You can repeat each row from the repository root:

```
signoff sim signoff/lbdomino.toml budget --schematic --corner tt_025C_1v80 --at temp=100
signoff sim signoff/lbdomino.toml budget --schematic --corner ss_100C_1v60 --at temp=100
signoff sim signoff/lbdomino.toml budget --schematic --corner ff_n40C_1v95 --at temp=100
signoff sim signoff/lbdomino.toml budget_buf --schematic --corner tt_025C_1v80 --at temp=100
signoff sim signoff/lbdomino.toml budget_buf --schematic --corner ss_100C_1v60 --at temp=100
signoff sim signoff/lbdomino.toml budget_buf --schematic --corner ff_n40C_1v95 --at temp=100
```

The branch currents were compared once with the off-current probe of "LB-Domino Library Architecture" (section Leakage in SKY130), moved to the same bias and sizes in benches/offcurrent.sp. The probe's table itself was taken with 1.8 V across each device, which is a different bias.

| Device at tt, 100 °C, drain at 0.18 V | budget_buf (pA) | benches/offcurrent.sp (pA) |
|---|---|---|
| MEVAL, nfet_01v8_lvt 0.65 / 0.15 | 13.65 | 13.65 |
| MPRE, pfet_01v8_hvt 1.0 / 0.25 | 0.09346 | 0.09346 |
| MKS, pfet_01v8_hvt 0.42 / 0.25 | 0.6078 | 0.6078 |

The probe column was made with:

```
sed "s#\$PDK_ROOT#$PDK_ROOT#" benches/offcurrent.sp > /tmp/offcurrent.sp && ngspice -b /tmp/offcurrent.sp
```

Note that at 100 °C the drain junctions of the hvt pull-ups leak more than their channels. The schematic has no drain areas, so this leakage appears only in the extracted netlist, where the ratio at ss is expected to fall well below the schematic figure. Run the budget bench again without `--schematic` once the layout exists.

### Input noise margin

The input noise margin is the highest DC level on A, as a share of VDD, at which X stays below 10% of VDD, with CLK high, the node precharged and the keeper on. The noise bench ramps A from 0 to VDD over 2 µs and finds the level of A where X crosses 10% of VDD.

| Corner | nm_lbd_fbuf_1 (% of VDD) | nm_lbd_buf_1 (% of VDD) |
|---|---|---|
| tt_025C_1v80 | 42.73 | 39.68 |
| ss_100C_1v60 | 44.92 | 44.83 |
| ff_n40C_1v95 | 40.76 | 35.83 |

```
signoff sim signoff/lbdomino.toml noise --schematic --corner tt_025C_1v80
signoff sim signoff/lbdomino.toml noise --schematic --corner ss_100C_1v60
signoff sim signoff/lbdomino.toml noise --schematic --corner ff_n40C_1v95
```

The paper sets the noise margin to 10% of VDD with the keeper. In SKY130 the lvt threshold and the inverter's trip point lie far above that, and the keeper moves the figure by only a few percent of VDD. The specification's rows of at least 10% hold with margin, and the miss of "set to 10%" stands with this reason. The rated noise margin of each cell is taken later from the extracted netlist.

### Evaluate and precharge delays

The delay bench drives CLK and A with straight ramps of 0.1 ns between 20% and 80% (0.167 ns from rail to rail) and loads X with 5 fF. Delays run between 50% points. For lbd_fbuf_1, A is held high, the evaluate delay runs from the CLK rise and the precharge delay from the CLK fall. For lbd_buf_1, the evaluate delay runs from the rise of A with CLK high, and A falls with CLK for the precharge delay. The mismatch is the difference of the two delays over the larger one.

| Corner | eval_lbd_fbuf_1 (ps) | pre_lbd_fbuf_1 (ps) | mismatch (%) | eval_lbd_buf_1 (ps) | pre_lbd_buf_1 (ps) | mismatch (%) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 190.1 | 190.2 | 0.04 | 149.1 | 149.0 | 0.07 |
| ss_100C_1v60 | 283.0 | 273.3 | 3.4 | 211.2 | 210.9 | 0.14 |
| ff_n40C_1v95 | 133.3 | 144.0 | 7.4 | 106.4 | 114.9 | 7.4 |

The aim of under 10% at tt is met on the schematic. The ss and ff rows are given for information.

```
signoff sim signoff/lbdomino.toml delay --schematic --corner tt_025C_1v80
signoff sim signoff/lbdomino.toml delay --schematic --corner ss_100C_1v60
signoff sim signoff/lbdomino.toml delay --schematic --corner ff_n40C_1v95
```

The precharge of lbd_fbuf_1 is slower than that of lbd_buf_1 because, with A high, MPRE also charges the node between MEVAL and MFOOT.
