# rowdomino

rowdomino is a library of leakage-biased domino cells for the SKY130 process. The cells place in the same 2.72 um rows as sky130_fd_sc_hd, on the unithd site, and are meant for arithmetic carry paths that static cells cannot close and that idle in short bursts. Each cell is a domino gate with two sleep devices. With CLK held high and SLEEP asserted, leakage through the evaluate stack discharges every dynamic node and the static outputs rise, so a sleeping block settles in its lowest-leakage state whatever its inputs. The circuit follows the paper "Leakage-Biased Domino Circuits for Dynamic Fine-Grain Leakage Reduction".

## Cells

This release holds the four central cells of the carry tree. The datasheet (doc/datasheet.md) gives their sizes and figures, and signoff/pending lists every cell, view and check of the plan that is not met yet.

| Cell | Function while awake | Footing | Width |
|---|---|---|---|
| lbd_fbuf_1 | X = A | footed | 26 sites (11.96 um) |
| lbd_buf_1 | X = A | footless | 19 sites (8.74 um) |
| lbd_and2_1 | X = A & B | footed | 34 sites (15.64 um) |
| lbd_black_1 | G = GH \| PH & GL, P = PH & PL | footed | 53 sites (24.38 um) |

| Pin | Direction | Meaning |
|---|---|---|
| CLK | input | precharge while low, evaluate while high |
| A, B, GH, PH, GL, PL | input | data, rising only while CLK is high |
| SLEEP | input | high to sleep |
| SLEEP_B | input | low to sleep, the complement of SLEEP |
| X, G, P | output | static domino outputs |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | bias | n-well and p-substrate, tied by sky130_fd_sc_hd__tapvpwrvgnd_1 in the rows |

A footed cell (lbd_fbuf_1, lbd_and2_1, lbd_black_1) gives 0 while CLK is low, and its inputs may stay high into the precharge. It accepts a static input that has settled before CLK rises, but only lbd_fbuf_1 still sleeps with a static input held low, so a static input of lbd_and2_1 or lbd_black_1 must arrive through lbd_fbuf_1. A footless cell (lbd_buf_1) needs its input low whenever CLK is low, which holds when another domino cell drives it. The cells contain no taps. You must place the kit's tap cell (sky130_fd_sc_hd__tapvpwrvgnd_1) so that every diffusion lies within 15 um of a tap, which is the kit's latch-up rule. One tap per row is enough only up to about 30 um of row, and a longer row needs taps at regular intervals along it, as for the kit's own tapless cells.

## Views

| View | Where | Made by |
|---|---|---|
| layout | build/gds, build/mag | Magic in batch, from tcl/ and cells/CELL/layout.tcl |
| schematic | cells/CELL/CELL.cdl | written as source, apart from the layout |
| abstract | lef/ | Magic `lef write`, committed and compared with the rebuilt one |
| extracted netlist | build/extracted | `signoff extract`, from the GDS, with wire resistance |
| Liberty | lib/lbdomino__CORNER.lib | char/char.tcl, from the extracted netlists, committed and compared with the rebuilt one |
| model | verilog/ | char/verilog.tcl, from cells/CELL/model.v and the delays of the typical Liberty, committed and compared with the rebuilt one |

The Liberty comes at the three corners of the specification (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95) and at the two cross corners sf_100C_1v80 and fs_100C_1v80. GDS, extracted netlists and the characteriser's decks are never committed. You rebuild them with `make`.

## Tools

You need a machine with these tools on the PATH and the SKY130 kit in the folder that PDK_ROOT names, as a machine of this kind sets it:

| Tool | Used for |
|---|---|
| magic | layout, GDS and LEF |
| netgen, klayout | called by the sign-off for LVS and DRC |
| ngspice | characterisation, sizing benches and the sign-off's simulations |
| iverilog, yosys | Verilog model tests |
| tclsh, make, gawk | the build and the unit tests |
| signoff | the project's sign-off command |

`signoff` is the project's sign-off. A build is signed off only when the last line of `signoff run signoff/lbdomino.toml` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, so the library is usable for work in progress but not released.

The Debian packages make, tcl and gawk are installed by .ci/run. The EDA tools and the kit come with the machine. Make stops at once, before it builds anything, when PDK_ROOT is unset or holds no sky130A folder.

## Building and testing

On a fresh machine of this kind, from the repository root:

    make
    make test

`make` draws every cell and writes its GDS, Magic layout and LEF into build/, extracts each cell with `signoff extract`, characterises the library at every corner and writes the Verilog models. Characterisation runs one ngspice session per corner, with at most JOBS sessions at once (`make lib JOBS=2`; the default is the number of cores). Within a session each cell is simulated in a circuit of its own. With the five corners side by side on 8 cores it took 7.5 min of wall time and 36.0 CPU min in the run that wrote the committed Liberty, against the architecture's budget of 8 min and 16 CPU min. The CI run of 5bad4bd on a clean clone took 9.4 min and 43.8 CPU min, and both budgets stand as misses in signoff/pending. Each session leaves its profile in build/char/CORNER/profile.txt. `make gds CELL=lbd_fbuf_1` draws one cell and stops, and a name that is not in the library stops make with the list of cells. A failed build leaves no layout, GDS or LEF of that cell in build/, and its Magic log stays in build/logs. `make test` runs the unit tests, rebuilds every view, runs `signoff run signoff/lbdomino.toml` and prints the pending list, followed by the sign-off's verdict line once more, so that the verdict is the last line of its output. It fails when the sign-off says FAIL, and make then adds its own error line on standard error. Every step prints its wall and CPU minutes, and before the pending list `make test` prints a projection of the run on a machine of two cores and of characterisation for the ten cells of the plan.

After a deliberate change to a layout, a schematic, the characteriser or a model, `make update-views` copies the rebuilt LEF, Liberty and Verilog over the committed ones, so that the sign-off's rebuilt check compares the new views.

## Specification

The specification is signoff/lbdomino.limits.toml, an exact copy of a locked file that the project never edits. Its rows name the corners (tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95) and the figures of the noise, delay, tree and sleep benches. The project's own configuration, signoff/lbdomino.toml, includes it and adds the cells, benches and views, the rows of the project's own (the speed of each cell against its kit cell, the sleep budgets and sleep state of the entry buffer, and the sleep state of lbd_and2_1 with both inputs low), and the cross corners sf_100C_1v80 and fs_100C_1v80, at which every row is judged as well.
