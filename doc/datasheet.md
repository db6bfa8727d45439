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

## Device sizes

| Device | Model | lbd_fbuf_1 W/L (µm) | lbd_buf_1 W/L (µm) |
|---|---|---|---|
| MPRE, precharge | sky130_fd_pr__pfet_01v8_hvt | 0.74 / 0.25 | 0.74 / 0.25 |
| MKS, PMOS sleep device | sky130_fd_pr__pfet_01v8_hvt | 0.74 / 0.25 | 0.74 / 0.25 |
| MKEEP, keeper | sky130_fd_pr__pfet_01v8_hvt | 0.84 / 1.0 | 0.84 / 1.0 |
| MEVAL, evaluate | sky130_fd_pr__nfet_01v8_lvt | 0.59 / 0.5 | 0.59 / 0.15 |
| MFOOT, foot | sky130_fd_pr__nfet_01v8_lvt | 0.59 / 0.15 | none |
| MUP, static pull-up | sky130_fd_pr__pfet_01v8 | 0.48 / 0.15 | 0.42 / 0.15 |
| MDN, static pull-down | sky130_fd_pr__nfet_01v8 | 0.61 / 0.15 | 0.61 / 0.15 |
| MSN, NMOS sleep device | sky130_fd_pr__nfet_01v8 | 0.61 / 0.15 | 0.61 / 0.15 |

Every device is a single finger. The schematics (cells/lbd_fbuf_1/lbd_fbuf_1.cdl and cells/lbd_buf_1/lbd_buf_1.cdl) hold these sizes, and the sign-off's LVS matches them to the layouts.

The sizes follow the method of the paper (section Evaluation Methodology), but most widths are set by what fits in the row:

- The lvt devices (MEVAL, MFOOT) are at most 0.59 µm wide. Their LVTN must stay 0.19 µm clear of the bottom edge, where the cell meets a flipped copy of itself, and 0.38 µm from HVTP, and the nfet diffusion must stay 0.34 µm below the n-well.
- MPRE and MKS are 0.74 µm wide and share one diffusion. Above the lvt devices the hvt pfets must start 0.18 µm above the lower edge of HVTP, which lies 0.38 µm above LVTN, so 0.74 µm is the widest that fits.
- MDN and MSN are 0.61 µm wide, so that the gate contact shared by MDN and MUP keeps 0.19 µm from the nfet diffusion and 0.235 µm from the plain pfet diffusion.
- MUP was set last, so that the precharge and evaluate delays match on the extracted netlist at tt. It is 0.48 µm wide in lbd_fbuf_1 and 0.42 µm in lbd_buf_1.

The keeper is the weakest that the architecture allows (W 0.84 µm, L 1.0 µm). It still holds the node against evaluate leakage at ff, and the buffers have no inner node on the evaluate path that could share charge with the dynamic node while it must hold.

Two choices are less usual:

- MEVAL of lbd_fbuf_1 is 0.5 µm long. At ss and 100 °C the off current of nfet_01v8_lvt rises with length up to about 0.5 µm, and ss has the least evaluate leakage of the three corners (compare the pull-down rows of the tables below). The slower evaluation is absorbed by the delay balance.
- MKS is 0.25 µm long rather than long. A long MKS weakens the keeper path, so halving the keeper moves the noise margin less and the keeper fault is harder to catch. With MKS at L 1.0 µm, halving the keeper lowers the ff noise margin of lbd_buf_1 on the schematic by 0.8% of VDD (from 35.43% to 34.65%), against 1.4% at L 0.25 µm. See "Input noise margin" for how these runs are made.

## Layout

Each cell is 14 sites wide, 6.44 µm by 2.72 µm (17.517 µm² as LVS reports it). The devices are placed in four rows:

| Row | Diffusion, in µm above the bottom edge | lbd_fbuf_1 | lbd_buf_1 |
|---|---|---|---|
| plain nfet | from 0.275 | MDN and MSN on one diffusion | MDN and MSN on one diffusion |
| lvt nfet | 0.37 to 0.96 | MFOOT and MEVAL on one diffusion | MEVAL |
| plain pfet | from 1.485 | MUP | MUP |
| hvt pfet | up to 2.445 | MKEEP, then MKS and MPRE on one diffusion | MKEEP, then MKS and MPRE on one diffusion |

The cells contain no tap. You must place the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 in each row, as for the kit's own tapless cells.

HVTP runs along the top edge across the whole cell, as in the rows of the kit's cells. It is notched from below round the plain pfet MUP. Its lower edge lies at 1.25 µm and is raised to 1.52 µm over the lvt devices, to keep 0.38 µm from their LVTN. LVTN covers only the lvt devices.

The extracted wiring capacitance is 7.1 fF in lbd_fbuf_1 and 7.0 fF in lbd_buf_1. The capacitances and the areas come from `signoff run signoff/lbdomino.toml --only lvs,pex`, which prints the areas and writes the wiring capacitance (`wiring_fF`) to build/signoff/lbdomino/report.json.

## Figures

Every figure below is printed by `signoff sim`, run from the repository root after `make views`. The schematic figures come from the hand-written CDL, which carries no diffusion areas and no wiring. The extracted figures come from the netlists that the sign-off extracts from the layouts, and they are the ones that the sign-off judges. The budget figures are taken at 100 °C at every corner's process and supply. Delays were run at tt only.

The noise and delay commands exit with status 1, because the specification's rows for cells that are not drawn yet are printed as not measured.

### On the schematics

| Figure | Unit | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| leak_down_lbd_fbuf_1, at 100 °C | pA | 11.68 | 4.823 | 27.53 |
| leak_up_lbd_fbuf_1, at 100 °C | pA | 0.2735 | 0.1053 | 0.824 |
| budget_lbd_fbuf_1, at 100 °C | ratio | 42.692 | 45.799 | 33.408 |
| leak_down_lbd_buf_1, at 100 °C | pA | 12.55 | 2.489 | 60.69 |
| leak_up_lbd_buf_1, at 100 °C | pA | 0.2735 | 0.1053 | 0.824 |
| budget_lbd_buf_1, at 100 °C | ratio | 45.867 | 23.636 | 73.652 |
| nm_lbd_fbuf_1 | % of VDD | 44.871 | 47.594 | 42.833 |
| nm_lbd_buf_1 | % of VDD | 40.93 | 46.531 | 37.019 |
| eval_lbd_fbuf_1 | ps | 224.88 | not run | not run |
| pre_lbd_fbuf_1 | ps | 209.79 | not run | not run |
| mismatch_lbd_fbuf_1 | % | 6.7092 | not run | not run |
| eval_lbd_buf_1 | ps | 190.27 | not run | not run |
| pre_lbd_buf_1 | ps | 158.33 | not run | not run |
| mismatch_lbd_buf_1 | % | 16.789 | not run | not run |

```
signoff sim signoff/lbdomino.toml budget --schematic --corner tt_025C_1v80 --at temp=100
signoff sim signoff/lbdomino.toml budget --schematic --corner ss_100C_1v60 --at temp=100
signoff sim signoff/lbdomino.toml budget --schematic --corner ff_n40C_1v95 --at temp=100
signoff sim signoff/lbdomino.toml budget_buf --schematic --corner tt_025C_1v80 --at temp=100
signoff sim signoff/lbdomino.toml budget_buf --schematic --corner ss_100C_1v60 --at temp=100
signoff sim signoff/lbdomino.toml budget_buf --schematic --corner ff_n40C_1v95 --at temp=100
signoff sim signoff/lbdomino.toml noise --schematic
signoff sim signoff/lbdomino.toml delay --schematic --corner tt_025C_1v80
```

### On the extracted netlists

| Figure | Unit | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| leak_down_lbd_fbuf_1, at 100 °C | pA | 12.97 | 6.103 | 28.82 |
| leak_up_lbd_fbuf_1, at 100 °C | pA | 6.312 | 6.147 | 6.857 |
| budget_lbd_fbuf_1, at 100 °C | ratio | 2.055 | 0.993 | 4.204 |
| leak_down_lbd_buf_1, at 100 °C | pA | 13.84 | 3.769 | 61.99 |
| leak_up_lbd_buf_1, at 100 °C | pA | 6.312 | 6.147 | 6.857 |
| budget_lbd_buf_1, at 100 °C | ratio | 2.192 | 0.613 | 9.040 |
| nm_lbd_fbuf_1 | % of VDD | 44.95 | 47.749 | 42.912 |
| nm_lbd_buf_1 | % of VDD | 40.982 | 46.633 | 37.054 |
| eval_lbd_fbuf_1 | ps | 292.93 | not run | not run |
| pre_lbd_fbuf_1 | ps | 296.99 | not run | not run |
| mismatch_lbd_fbuf_1 | % | 1.3673 | not run | not run |
| eval_lbd_buf_1 | ps | 238.52 | not run | not run |
| pre_lbd_buf_1 | ps | 242.91 | not run | not run |
| mismatch_lbd_buf_1 | % | 1.806 | not run | not run |

```
signoff sim signoff/lbdomino.toml budget --corner tt_025C_1v80 --at temp=100
signoff sim signoff/lbdomino.toml budget --corner ss_100C_1v60 --at temp=100
signoff sim signoff/lbdomino.toml budget --corner ff_n40C_1v95 --at temp=100
signoff sim signoff/lbdomino.toml budget_buf --corner tt_025C_1v80 --at temp=100
signoff sim signoff/lbdomino.toml budget_buf --corner ss_100C_1v60 --at temp=100
signoff sim signoff/lbdomino.toml budget_buf --corner ff_n40C_1v95 --at temp=100
signoff sim signoff/lbdomino.toml noise
signoff sim signoff/lbdomino.toml delay --corner tt_025C_1v80
```

The budget command at tt_025C_1v80 and ss_100C_1v60 also exits with status 1, because the row budget_lbd_fbuf_1 misses there (see below).

Extraction changes two things that matter:

- The leakage budget of lbd_fbuf_1 falls to 2.1 at tt, 1.0 at ss and 4.2 at ff, under the 3 of the rule at tt and ss. The pull-down leakage rises only from 4.8 pA to 6.1 pA at ss, but the pull-up leakage rises from 0.11 pA to 6.1 pA, because the hvt pull-ups' diffusions on dyn and ks (MPRE, MKEEP and MKS) leak through junctions for which the schematic has no area. The rule is met on the schematic, which is where the architecture checks it ("LB-Domino Library Architecture", section Leakage in SKY130). The extracted miss stands in signoff/pending. The bench takes the keeper as on. In the end state of sleep X is high and the keeper is off, which removes the ks junctions from the sum, so the node can still settle low; the sleep bench, which is not built yet, will judge that.
- The delays at tt grow by 25% to 53%, and the precharge edge slows more than the evaluate edge. MUP was balanced on the extracted netlists, so the mismatch at tt is 1.4% in lbd_fbuf_1 and 1.8% in lbd_buf_1. On the schematics the same sizes give 6.7% and 16.8%, and `signoff sim --schematic` prints the row of lbd_buf_1 as missed. The sign-off judges the extracted figure.

The noise margins move by less than 0.2% of VDD.

### Sleep leakage budget

In sleep the dynamic node of lbd_fbuf_1 must fall by leakage alone. Its off evaluate path (A low, CLK high, so the foot is on) must leak at least three times as much as the precharge device and the keeper path together, with the node at 10% of VDD, at every corner at 100 °C. The keeper path is the PMOS sleep device (off, SLEEP high) in series with the keeper, which is taken as fully on (X low), so the keeper supply node ks settles between them.

The bench script benches/budget.tcl reads the netlist that signoff passes it, finds the devices on the node `dyn`, and writes a DC deck that biases each leaking branch on its own. It prints the currents in pA and the ratio. Each branch current is written to the run's command.log under build/signoff/lbdomino.sim.budget/spec/ (or lbdomino.sim.budget_buf), with the device and its size. lbd_buf_1 is given for information only, because in the tree its input rises in sleep and its node discharges through the evaluate device when it is on.

On an extracted netlist the deck keeps each device's drain and source areas, so the junctions of MPRE, MKEEP and MKS on dyn and ks are counted.

The branch currents were compared once with the off-current probe of "LB-Domino Library Architecture" (section Leakage in SKY130), moved to the same bias in benches/offcurrent.sp. The probe's table itself was taken with 1.8 V across each device, which is a different bias.

| Device at tt, 100 °C, drain at 0.18 V | budget_buf on the schematic (pA) | benches/offcurrent.sp (pA) |
|---|---|---|
| MEVAL, nfet_01v8_lvt 0.59 / 0.15 | 12.55 | 12.55 |
| MPRE, pfet_01v8_hvt 0.74 / 0.25 | 0.1633 | 0.1633 |
| MKS 0.74 / 0.25 behind MKEEP 0.84 / 1.0, pfet_01v8_hvt | 0.1102 | 0.1102 |

The probe column comes from this command:

```
mkdir -p build && sed "s#\$PDK_ROOT#$PDK_ROOT#" benches/offcurrent.sp > build/offcurrent.sp && ngspice -b build/offcurrent.sp
```

### Input noise margin

The input noise margin is the highest DC level on A, as a share of VDD, at which X stays below 10% of VDD, with CLK high, the node precharged and the keeper on. The noise bench ramps A from 0 to VDD over 2 µs and finds the level of A where X crosses 10% of VDD.

The paper sets the noise margin to 10% of VDD with the keeper. In SKY130 the lvt threshold and the inverter's trip point lie far above that, and the keeper moves the figure by only a few percent of VDD. The specification's rows of at least 10% hold with margin, and the miss of "set to 10%" stands with this reason. Each cell will be rated later at its worst-corner extracted figure.

To show what the keeper fault is expected to do, the noise bench was run on the schematics with MKEEP halved to W 0.42 µm (L 1.0 µm). The fault itself and the rated noise margins are not built yet, so no row judges these figures.

| Corner | nm_lbd_fbuf_1, keeper 0.84 (% of VDD) | nm_lbd_fbuf_1, keeper 0.42 (% of VDD) | nm_lbd_buf_1, keeper 0.84 (% of VDD) | nm_lbd_buf_1, keeper 0.42 (% of VDD) |
|---|---|---|---|---|
| tt_025C_1v80 | 44.871 | 41.413 | 40.93 | 39.301 |
| ss_100C_1v60 | 47.594 | 43.531 | 46.531 | 44.382 |
| ff_n40C_1v95 | 42.833 | 39.875 | 37.019 | 35.621 |

At the worst corner (ff) halving the keeper lowers the figure by 3.0% of VDD in lbd_fbuf_1 and by 1.4% in lbd_buf_1, both more than the 0.5% step to which a rating is rounded. The halved runs are made in a copy of the repository, so that the project's schematics stay untouched:

```
rsync -a --exclude build --exclude .git ./ build/keeper/ && cd build/keeper
sed -i 's/^\(MKEEP .*\)W=0.84/\1W=0.42/' cells/*/*.cdl
signoff sim signoff/lbdomino.toml noise --schematic
```

For the runs with a long MKS quoted under "Device sizes", the copy also gets `sed -i 's/^\(MKS .*\)L=0.25/\1L=1.0/' cells/*/*.cdl` and is run at `--corner ff_n40C_1v95`, once with each keeper width.

### Evaluate and precharge delays

The delay bench drives CLK and A with straight ramps of 0.1 ns between 20% and 80% (0.167 ns from rail to rail) and loads X with 5 fF. Delays run between 50% points. For lbd_fbuf_1, A is held high, the evaluate delay runs from the CLK rise and the precharge delay from the CLK fall. For lbd_buf_1, the evaluate delay runs from the rise of A with CLK high, and A falls with CLK for the precharge delay. The mismatch is the difference of the two delays over the larger one, and it must be at most 10% at tt.

The precharge of lbd_fbuf_1 is slower than that of lbd_buf_1 because, with A high, MPRE also charges the node between MEVAL and MFOOT.
