# Design review findings

The design review of the library architecture (document "Design Review of the Library Architecture") lists fourteen findings, R1 to R14. This table gives, for each, the test or run that covers it in this repository, or the step of the order of work that will build it. A finding marked as not built yet also has its row in signoff/pending.

| ID | Part | Covered by | State |
|---|---|---|---|
| R1 | legal and precharge expressions, Verilog in sleep | signoff/lbdomino.toml gives both cells `legal = "!SLEEP & SLEEP_B"` and `precharge = "!CLK"`; `signoff run` prints that logic ran with them. tests/test_verilog.tcl checks that each model gives x in sleep. The SLEEP pin capacitance bench is not built yet (next work item). | partly built |
| R2 | clock arcs of footless cells | not built yet: the footless model of lbd_buf_1 is settled in the next work item, and its logic items stand in signoff/pending | not built yet |
| R3 | sleep leakage budget | the budget bench (benches/budget.tcl, tests/test_budget.tcl) at 100 C at every corner: met on the schematic before drawing (docs/datasheet.md). The project row budget_lbd_fbuf_1 holds the same limit on the extracted netlist, where ss_100C_1v60 misses it and stands in signoff/pending. The sleep bench and its settling time are order of work, step 6. | partly built |
| R4 | gmin of 1e-15 S | `[spice] options` in signoff/lbdomino.toml; tests/test_decks.tcl checks every deck under benches/ | built |
| R5 | noise margin and keeper width | tests/test_schematics.tcl holds every keeper at 0.84 um or wider; the layout procedures refuse a device under 0.42 um (tests/test_template.tcl). The rated margins and the keeper fault are order of work, step 5. | partly built |
| R6 | the NMOS sleep fault | not built yet (order of work, step 6) | not built yet |
| R7 | inner-node labels | each cells/CELL/layout.tcl labels dyn and ks in the top cell; tests/test_schematics.tcl checks that every dynamic and keeper supply net of each schematic is labelled | built |
| R8 | no static kit gates in the tree | not built yet (order of work, step 4) | not built yet |
| R9 | routed block uses every cell | not built yet (order of work, step 4); `lbdomino:routed` is pending | not built yet |
| R10 | GH and GL coverage | not built yet (order of work, step 6) | not built yet |
| R11 | CI minutes | .ci/run and `make test` print the minutes of every step | built |
| R12 | ngspice threads | tests/test_decks.tcl checks that every deck under benches/ sets `num_threads=1`; the characteriser's generated decks come with the next work item | partly built |
| R13 | rebuild time of faults | `make gds CELL=name` draws one cell and stops; tests/test_template.tcl builds a cell through the same script | built |
| R14 | size of the first work item | the first work item stops at the drawn checks, with the models checks of both buffers in signoff/pending | built |
