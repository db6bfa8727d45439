Design review
=============

The library architecture was reviewed before any work began (document "Design
Review of the Library Architecture"), and that review raised the findings R1
to R14. A second review of the plan raised five cases against the buffers,
the Liberty views, the carry tree and the sleep state (issue "Cases from a
second review of the plan"). A second round of the architecture's review,
after the first buffers were drawn, raised R15 to R18 on speed, sleep margin
and clocking, and a third round after the four central cells landed raised R19
to R23 on the tree bench, the CI budget and charge sharing. The table gives, for every finding and case, the
test or run that covers it in this repository, or the step of the order of
work that will build it. A finding or case that is not built yet also has its
row in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 10 22 53 15

   * - ID
     - Part
     - Covered by
     - State
   * - **Design review of the library architecture**
     -
     -
     -
   * - R1
     - legal and precharge expressions, Verilog in sleep
     - ``signoff/lbdomino.toml`` gives every cell ``legal = "!SLEEP & SLEEP_B"``
       and ``precharge = "!CLK"``, and ``signoff run`` prints that logic ran
       with them. ``tests/test_verilog.tcl`` checks that each of the four
       models gives x in sleep and after wake until a precharge. The characteriser (``char/char.tcl``) measures the SLEEP and
       SLEEP_B capacitance as charge over swing on the extracted netlist, and
       ``tests/test_gatecap.tcl`` holds the typical Liberty's figure within 0.6
       to 1.2 times a hand calculation from the drawn gate areas and the kit's
       oxide and overlap parameters (``benches/gatecap.tcl``). Swapped pins of
       lbd_fbuf_1 are a listed miss of that test, because its two sleep pins
       differ by only 4%.
     - built
   * - R2
     - clock arcs of footless cells
     - Settled by ``signoff run signoff/lbdomino.toml --only
       logic,liberty,arcs`` on lbd_buf_1. Its ``[[cell]]`` entry adds
       ``CLK | !A`` to the legal expression, its function is ``(A)``, and it has
       one combinational arc from A (rise and fall) and a ``falling_edge`` arc
       from CLK. X falls as CLK falls when A fell earlier while CLK was high
       or falls with CLK, so the CLK fall arc is taken in both states and the
       Liberty keeps the later at each point. Logic, liberty and arcs pass at
       the five corners. The arcs check cannot step A down near CLK, so the
       A fall arc, the CLK fall arc and the energy of lbd_buf_1 are compared
       with a hand-written deck by ``tests/views_char.tcl``, and
       ``project:tool:unsimulated_arcs`` in ``signoff/pending`` says what the
       check left out. The CLK rise arc cannot occur in legal use, because A
       is low while CLK is low, so X is low when CLK rises. It is a listed
       miss, ``project:liberty:buf_clk_rise``, and ``tests/test_clock_arcs.tcl``,
       which asks every output of the committed Liberty for both CLK arcs at
       the five corners, lists it. lbd_black_1 is footed (see R15), so it
       takes the model of the footed cells, with ``&CLK`` in its functions
       and clock arcs to both outputs, and no ``[[cell]]`` entry.
     - built
   * - R3
     - sleep leakage budget
     - The budget bench (``benches/budget.tcl``, ``tests/test_budget.tcl``)
       takes the budget of lbd_fbuf_1 in both states of R16, at 100 °C at the
       three corners of the specification and at sf and fs, on the schematic
       with the drawn junctions and on the extracted netlist. The rows
       budget_on_lbd_fbuf_1 and budget_off_lbd_fbuf_1 hold it at 3 or more
       after extraction, and the least is 4.5 (off, fs_100C_1v80), from
       ``signoff sim signoff/lbdomino.toml budget``. The sleep row
       sleep_dyn_lbd_fbuf_1 (``benches/sleep_fbuf.sp``) ends at 0.76% of VDD
       or lower at 5 ms at the five corners. lbd_and2_1 and lbd_black_1 do
       not fall by leakage alone in a block, because their inputs rise in
       sleep. The sleep row of lbd_and2_1 with both inputs low
       (``benches/sleep_and2.sp``, sleep_dyn_lbd_and2_1) fails at ss and fs
       after extraction and stands in ``signoff/pending`` as a listed miss,
       with the rule that its static inputs arrive through lbd_fbuf_1. The
       tree's sleep bench is order of work, step 7.
     - built for the entry buffer and lbd_and2_1
   * - R4
     - gmin of 1e-15 S
     - ``[spice] options`` in ``signoff/lbdomino.toml``, with
       ``tests/test_decks.tcl`` checking every deck under ``benches/``
     - built
   * - R5
     - noise margin and keeper width
     - ``tests/test_schematics.tcl`` holds every keeper at 0.84 um or wider,
       and the layout procedures refuse a device under 0.42 um
       (``tests/test_template.tcl``). The rated margins and the keeper fault
       are order of work, step 6.
     - partly built
   * - R6
     - the NMOS sleep fault
     - not built yet (order of work, step 7)
     - not built yet
   * - R7
     - inner-node labels
     - Each ``cells/CELL/layout.tcl`` labels its dynamic and keeper supply
       nodes in the top cell (dyn and ks, and dyn_g, dyn_p, ks_g and ks_p in
       lbd_black_1), and ``tests/test_schematics.tcl`` checks that every
       dynamic and keeper supply net of each schematic is labelled.
     - built
   * - R8
     - no static kit gates in the tree
     - not built yet (order of work, step 5)
     - not built yet
   * - R9
     - routed block uses every cell
     - not built yet (order of work, step 5), with ``lbdomino:routed``
       pending
     - not built yet
   * - R10
     - GH and GL coverage
     - ``tests/faults/gh_gl_swap.patch`` swaps GH and GL in the layout and the
       schematic of lbd_black_1, so LVS still passes, and its ``[[fault]]``
       entry in ``signoff/lbdomino.toml`` (build ``make gds
       CELL=lbd_black_1``) must fail logic. The Verilog model tests
       (``tests/test_verilog.tcl``) include GH and GL unequal with PH low.
       errors_extra of the tree bench is order of work, step 5.
     - built for the cell
   * - R11
     - CI minutes
     - ``.ci/run`` and ``make test`` print the wall and CPU minutes of every
       step and a projection of the run on two cores (see R21)
     - built
   * - R12
     - ngspice threads
     - ``tests/test_decks.tcl`` checks that every deck under ``benches/`` sets
       ``num_threads=1``, and ``tests/views_char.tcl`` checks every deck that
       the characteriser writes.
     - built
   * - R13
     - rebuild time of faults
     - ``make gds CELL=name`` draws one cell and stops, and
       ``tests/test_template.tcl`` builds a cell through the same script.
     - built
   * - R14
     - size of the first work item
     - The first work item stops at the drawn checks, with the models checks
       of both buffers in ``signoff/pending``.
     - built
   * - **Second plan review**
     -
     -
     -
   * - Case 1
     - a static input that changes during evaluate
     - ``benches/review/case1_static_input.sp``. The Liberty gives every data
       pin a setup and a hold, which the characteriser finds by halving
       the offset of the data edge until the output stays under 10% of VDD.
       ``tests/views_char.tcl`` simulates each of them 3 ps inside and 3 ps
       outside its limit with a hand-written deck
       (``tests/cases/char/constraints.sp``), at tt and 0.1 ns.
     - built for the buffers
   * - Case 2
     - precharge ripples down a footless chain
     - ``benches/review/case2_precharge_ripple.sp``. lbd_buf_1 has its
       data-fall arc in the Liberty (combinational, taken with CLK low). The
       library's minimum CLK low time and the tree bench's run stand in
       ``review:case2``.
     - partly built
   * - Case 3
     - sleep of footed cells with every data input low
     - ``benches/review/case3_sleep_stack.sp``. lbd_and2_1 has its sleep row
       with both inputs low (``benches/sleep_and2.sp``), which fails at ss
       and fs after extraction and stands in ``signoff/pending`` as a listed
       miss. The row of lbd_and3_1 stands in ``review:case3``.
     - wrong at ss, 100 °C and 1.6 V; a listed miss for lbd_and2_1
   * - Case 4
     - the Verilog model after wake and after a late input fall
     - ``benches/review/case4_wake.sp``, the Verilog models and
       ``tests/test_verilog.tcl``, kept in the sign-off as the fault
       ``verilog_forgets_sleep``
     - fixed
   * - Case 5
     - a tied pull-down in a footless cell
     - ``benches/review/case5_tied_pulldown.sp``. lbd_black_1 is footed, so
       its tied PH cannot short the supply in precharge. The tree generator
       stands in ``review:case5``.
     - not built yet
   * - **Design review, second round: speed, sleep margin and clocking**
     -
     -
     -
   * - R15
     - speed against the kit, the precharge edge and resistance in the
       extraction
     - Every cell is extracted with wire resistance (``parasitics = "rc"`` in
       ``signoff/lbdomino.toml``). The delay bench prints each buffer's
       evaluate and precharge delays with the kit's buf_1 beside them, read
       from the kit's typical Liberty by ``benches/kit.tcl``
       (``tests/test_kit.tcl``, which also compares them with a simulation of
       the kit's netlist). The rows speed_lbd_fbuf_1 (0.91) and
       speed_lbd_buf_1 (0.73) pass at tt, as do speed_lbd_and2_1 (0.83,
       against and2_1) and speed_lbd_black_1 (0.89, the larger of G against
       a21o_1 and P against and2_1). The precharge of both buffers misses
       the mismatch aim and stands in ``signoff/pending`` with its figures;
       lbd_and2_1 (4.7%) and lbd_black_1 (6.3%) meet it. The footing of the
       black cell was settled on the schematic by the tree's critical path
       (``benches/footing/chain.sp``): 1.38 ns of period footless against
       1.00 ns footed, so lbd_black_1 is footed. tree_ratio comes with the
       tree (order of work, step 5).
     - built for the cells
   * - R16
     - the budget in the states the node passes through
     - ``benches/budget.tcl`` biases the node at the inverter's trip point
       with the keeper on, and at 10% of VDD with the keeper off, and the
       rows budget_on_lbd_fbuf_1 and budget_off_lbd_fbuf_1 replace
       budget_lbd_fbuf_1, which was taken with the keeper on at 10% of VDD.
       Its last figures, on the single-finger layout, were 2.1 at tt, 1.0 at
       ss and 4.2 at ff. Both new rows pass at the five corners (see R3).
       ``tests/test_budget.tcl`` compares the off state's currents and the
       trip point with a DC simulation of the whole cell.
     - built
   * - R17
     - fingers and the column rule
     - ``tcl/template.tcl`` places devices of several fingers, shares their
       strips, and refuses a finger wider than its row, a finger count that is
       not a positive whole number, a device outside the cell and an lvt
       finger under an hvt finger wider together than 1.375 um
       (``tests/test_template.tcl``, with a case just past each limit and a
       Magic build of each). Both buffers are drawn with it and pass drc,
       abutment and lvs.
     - built
   * - R18
     - falling-edge flops at the block's inputs
     - not built yet (order of work, step 5, with the tree's wrapper)
     - not built yet
   * - **Third round of the architecture's review**
     -
     -
     -
   * - R19
     - when the tree bench judges a carry
     - not built yet (the tree bench, order of work, step 5)
     - not built yet
   * - R20
     - the tree bench's period at the cross corners
     - not built yet (the tree bench, order of work, step 5)
     - not built yet
   * - R21
     - the CI budget in CPU minutes
     - ``scripts/timed`` prints the wall and CPU minutes of every step of
       ``.ci/run`` and ``make test``, and ``scripts/projection.tcl`` projects
       the run onto two cores, taking the corner sessions' CPU time from
       their profiles (``tests/test_projection.tcl`` compares one projection
       with a sum worked out in its comments). Each characterisation session
       prints the transients, wall and CPU time of every phase and cell. The
       CI run on a clean clone of commit 1f05140 printed 5.6 min of wall time
       and 25.6 CPU min for characterisation, against the budget of 16, and
       16.8 min of wall time and 58.5 CPU min for the whole run, of which the
       sign-off took 27.8. Its records, less those that the make tests had
       added to them in that run, project 32.3 min on two cores. The
       characterisation miss stands in ``signoff/pending``. No block flow
       exists yet, so no thread count is given to one.
     - built, budget missed
   * - R22
     - net names of the routed block
     - not built yet (the tree bench, order of work, step 5)
     - not built yet
   * - R23
     - charge-sharing cases that can fail
     - not built yet (order of work, step 6)
     - not built yet

Second plan review
------------------

Each case of the second plan review was checked with the shortest simulation
that could show it, at one corner. Four cases held. Case 3, a sleep stall of
footed cells with all data low, turned out wrong at the specification's slow
corner.

The decks are in ``benches/review/`` and take their cells from
``benches/review/cells.spice``. The two buffers there carry the drawn sizes and
finger counts, device for device, of their schematics
``cells/lbd_fbuf_1/lbd_fbuf_1.cdl`` and ``cells/lbd_buf_1/lbd_buf_1.cdl``, with
the drawn junction areas of each finger, and ``tests/test_review_runner.tcl``
fails when they differ. The stacks that stand in for ``lbd_and2_1``,
``lbd_and3_1`` and the P half of ``lbd_black_1`` are not sized yet. Each of
their evaluate devices takes the evaluate size of ``lbd_fbuf_1`` and the foot
takes its foot size, while their other devices are those of the buffer with the
same footing. Their figures will move once those cells are sized.

.. list-table:: Devices of the buffers (fingers x W/L in um), from ``cells/lbd_fbuf_1/lbd_fbuf_1.cdl`` and ``cells/lbd_buf_1/lbd_buf_1.cdl``
   :header-rows: 1

   * - Device
     - Model
     - lbd_fbuf_1
     - lbd_buf_1
   * - precharge
     - pfet_01v8_hvt
     - 3 x 0.84/0.25
     - 5 x 0.84/0.25
   * - PMOS sleep
     - pfet_01v8_hvt
     - 0.84/0.25
     - 0.84/0.25
   * - keeper
     - pfet_01v8_hvt
     - 0.84/0.50
     - 0.84/0.35
   * - evaluate
     - nfet_01v8_lvt
     - 6 x 0.59/0.15
     - 4 x 0.49/0.15
   * - foot
     - nfet_01v8_lvt
     - 4 x 0.49/0.15
     - none
   * - output pull-up
     - pfet_01v8
     - 4 x 0.66/0.15
     - 4 x 0.62/0.15
   * - output pull-down
     - nfet_01v8
     - 4 x 0.42/0.15
     - 4 x 0.60/0.15
   * - NMOS sleep
     - nfet_01v8
     - 2 x 0.42/0.15
     - 3 x 0.60/0.15

Running the decks
~~~~~~~~~~~~~~~~~

Each deck is a plain ngspice deck that prints its figures as
``name = value``. With ``PDK_ROOT`` set, you can run one deck directly::

    ngspice -b benches/review/case1_static_input.sp

or all of them, with a log and a figure list for each deck in an output folder
of your choice::

    benches/review/run build/review

The runner fails when ngspice exits with an error, when the log reports an
error or a failed measurement, when a deck prints no figure, or when a
figure is not a number. Every figure below was printed by
``benches/review/run`` on the decks as they stand, one deck per call (for
example ``benches/review/run build/review
benches/review/case3_sleep_stack.sp``). No case changed its conclusion when
``lbd_fbuf_1`` was redrawn to the sizes in the table above, nor when the
buffers were first drawn with fingers.

Case 1: a static input that changes during evaluate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A footed cell accepts a static input, but only an input that has settled
before CLK rises. If A falls after CLK rises, the node has already started to
discharge and X stays at 1 until the next precharge. If A rises shortly
before CLK falls, X pulses high, and a domino cell downstream can discharge
on the pulse. Liberty gives the data pins only a rise arc, so static timing
checks neither edge.

``case1_static_input.sp`` runs ``lbd_fbuf_1`` and a two-device stack standing
in for ``lbd_and2_1`` (B held high) at tt, 25 °C and 1.8 V, with 0.1 ns
transitions and a 5 fF load. A falls 200 ps after CLK rises, and the deck
then bisects for the latest fall and the earliest rise that keep X within
10% of VDD through the evaluate. Setup is given as the time before CLK rises
and hold as the time after CLK falls, so a negative value means that A may
change on the other side of the edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - lbd_fbuf_1
     - stack of two
   * - X at the end of evaluate, A falling 200 ps after CLK rises
     - 100% of VDD
     - 100% of VDD
   * - setup, falling A to CLK rise
     - -55 ps
     - -78 ps
   * - hold, rising A to CLK fall
     - -34 ps
     - -20 ps
   * - peak of X 5 ps inside the setup and hold limits
     - 1.9% and 4.4%
     - 1.7% and 5.4%
   * - peak of X 5 ps outside the setup and hold limits
     - 90% and 23%
     - 94% and 19%

The case held. It concerns Liberty, which is not built yet. The rule for the
characteriser is that every data pin of a footed cell gets a non-sequential
setup constraint (falling data to CLK rise) and a non-sequential hold
constraint (rising data to CLK fall), both judged by X staying within 10% of
VDD. One of each must be simulated just inside and just outside its limit.
The pending row is ``review:case1``.

Case 2: precharge ripples down a footless chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A footless cell precharges only after its input has fallen, so the precharge
of a chain ripples level by level. The precharge delay that Liberty gives a
footless cell is measured with the data falling together with CLK, so a
timing run sees every output low after about one cell delay. If you choose
the CLK low time from that figure, the last levels are still discharged when
CLK rises, and they read 1 in the next evaluate.

``case2_precharge_ripple.sp`` builds the path of the issue from the parts that
exist. ``lbd_fbuf_1`` stands for the entry buffer and six ``lbd_buf_1``
stand for P, the carry-in level, the three prefix levels and the final level.
It runs at tt, 25 °C and 1.8 V. The chain evaluates vector 3 with every
output at 1, and the input falls with CLK to apply vector 1. The deck then
bisects for the shortest low time after which every output stays within 10%
of VDD for 2 ns from the next CLK rise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - precharge delay of lbd_fbuf_1, CLK fall to X fall
     - 151 ps
   * - precharge delay of lbd_buf_1, A falling with CLK
     - 117 ps
   * - lbd_buf_1 during precharge, A fall to X fall, 5 fF load
     - 45 ps
   * - mean step along the chain
     - 48 ps
   * - CLK fall to the fall of the seventh output
     - 438 ps, 3.7 times 117 ps
   * - shortest CLK low time, 50% to 50%
     - 472 ps, 4.0 times 117 ps
   * - seventh output in the next evaluate after a low time of 352 ps (three cell delays)
     - 100% of VDD

The case held. It concerns Liberty and the tree bench, which are not built
yet. The rule is that footless cells get a data-fall to output-fall arc during
precharge, that the library states a minimum CLK low time covering the
precharge ripple of the longest footless chain in a block, and that the tree
bench runs from vector 3 to vector 1 at that low time. The pending row is
``review:case2``.

Case 3: sleep of footed cells with every data input low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case holds that ``lbd_and2_1`` and ``lbd_and3_1`` with all data low cannot
discharge their nodes in sleep at ss and 100 °C, because their off stacks
leak about as much as their pull-ups. This case is wrong at the
specification's slow corner (ss, 100 °C, 1.6 V) with the drawn buffer sizes.

``case3_sleep_stack.sp`` holds the node of each cell at its end-state bias
(10% of VDD) and takes the leakage of its pull-down and its pull-ups, with the
drawn junction areas. It then sleeps the cells for 20 ms from a precharged
node, once with no junction areas and once with the drawn ones.

.. list-table::
   :header-rows: 1

   * - Figure
     - lbd_fbuf_1
     - stack of two
     - stack of three
   * - pull-down leakage at 10% of VDD
     - 18.1 pA
     - 11.8 pA
     - 10.7 pA
   * - pull-down over pull-ups (1.42 pA)
     - 12.8
     - 8.3
     - 7.6
   * - node after 20 ms, no junction areas
     - 0.063% of VDD
     - 0.13% of VDD
     - 0.19% of VDD
   * - node after 20 ms, with junction areas
     - 0.25% of VDD
     - 0.38% of VDD
     - 0.41% of VDD
   * - node through 10% of VDD, no junction areas
     - 0.40 ms
     - 1.14 ms
     - 1.91 ms
   * - node through 10% of VDD, with junction areas
     - 0.40 ms
     - 0.83 ms
     - 0.96 ms

Every output reached 100% of VDD. The case took its currents from the
off-current table of the architecture (section Leakage in SKY130), which is
at 1.8 V with the drain at 0 V. The same deck reproduces those rows (3.54 pA for the stack of two at
W 0.84 and 2.20 pA for the precharge device). Most of the hvt current is
drain-to-bulk leakage, which falls steeply with voltage. At 1.6 V with the
node at 10% of VDD, the drawn precharge device leaks 0.99 pA to its bulk and
0.065 pA through its channel. Nearly all of the bulk current is leakage of the
drawn drain junctions, which a device without junction areas does not have,
and it sets most of the 1.42 pA of the pull-ups.

The margin left is in the leakage ratio of the stack of three, 7.6 against the
rule's three times, which the drawn junctions of the pull-ups bring down. The
rule is therefore kept as a sizing check: ``lbd_and2_1`` and ``lbd_and3_1``
meet the three-times leakage rule with all data low at every corner at 100 °C
before they are drawn, and each gets a sleep row of its own with all data low.
A sleep bench that includes them must wait at least three times 1.9 ms. The
pending row is ``review:case3``.

Note that the sleep decks set ``abstol`` to 1e-16 A and ``chgtol`` to
1e-19 C. The defaults of 1 pA and 10 fC are the size of the currents and the
node charges in sleep. A trial run of this deck with the defaults, not kept,
put sleeping nodes outside the supply rails. The sleep bench needs the same
settings.

Case 4: the Verilog model after wake and after a late input fall
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A node that discharged in sleep stays discharged when SLEEP is released with
CLK high, so X stays at 1 until the next precharge. A model that returns to
the Liberty function at wake shows the correct value where the silicon shows
1. The same holds while awake when an input falls during evaluate after X
rose.

``case4_wake.sp`` runs ``lbd_fbuf_1`` under vector 1 (A low) at tt, 100 °C and
1.8 V. It sleeps for 1 ms with CLK high, wakes with CLK still high, and then
runs one precharge and one evaluate. A second pair of buffers sees A rise and
fall while CLK is high.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - node through 10% of VDD after sleep starts
     - 88 us
   * - X 1 ns after wake, CLK still high and A low
     - 100% of VDD (the Liberty function gives 0)
   * - X after one precharge and evaluate
     - 0.0020% of VDD
   * - X 0.2 ns after A falls during evaluate, both buffers
     - 100% of VDD

The case held and is fixed in ``verilog/lbd_fbuf_1.v`` and
``verilog/lbd_buf_1.v``. X is x after sleep until CLK has been low with the
cell awake (for ``lbd_buf_1``, also with A low), and X is x after A falls
while X is 1, until the next precharge. ``tests/test_verilog.tcl`` checks both
in Icarus, including a sleep with CLK high followed by a wake with CLK high.
The case stays in the project's configuration as the fault
``verilog_forgets_sleep`` of ``signoff/lbdomino.toml``: its patch makes the
footed model follow A as soon as the cell wakes, and the sign-off checks that
``tests/test_verilog.tcl`` then fails.

Case 5: a tied pull-down in a footless cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The P = A | B cell is ``lbd_black_1`` with PH tied high. If its spare PL is
tied high as well, the P half has a pull-down that conducts all the time, and
with no foot the precharge device drives into it whenever CLK is low.

``case5_tied_pulldown.sp`` takes ``lbd_buf_1`` with A tied high and a stack of
two standing in for the P half of ``lbd_black_1`` with PH and PL tied high,
each on a supply of its own, at tt, 25 °C and 1.8 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply current with CLK low, lbd_buf_1 and the stack of two
     - 327 uA and 327 uA
   * - the same cells with their inputs low
     - 393 pA and 389 pA
   * - stack of two with CLK high
     - 1.3 pA
   * - saturation current of the precharge device alone
     - 331 uA
   * - eight bits while CLK is low
     - 2.61 mA, or 2.35 mW at a 50% duty cycle
   * - node and output of the stack of two with CLK low
     - 9.0% and 100% of VDD

The case held. No carry is wrong, because the output stays at 1, but the
current is that of the precharge device in saturation, six orders above the
same cell with its inputs low. It concerns the tree generator and ``lbd_black_1``, which are
not built yet. The rule is that PL of the P = A | B cell connects to the net
of its GL, and that the generator rejects any footless cell whose tied inputs
alone turn on a pull-down path. The pending row is ``review:case5``.

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

Each kind of figure above was compared once with a second simulation or a
hand calculation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Check
     - Result
   * - setup and hold limits (case 1)
     - reruns 5 ps inside and outside each limit
     - peak of X 1.7% to 5.4% of VDD inside, 19% to 94% outside
   * - delays (case 2)
     - the precharge delay of lbd_fbuf_1 plus six lone lbd_buf_1 steps against the chain
     - 151 + 6 x 45 = 421 ps against 438 ps, the lone step driving 5 fF
   * - leakage currents (case 3)
     - the table rows at 1.8 V in the same deck against the architecture's table
     - 3.54 pA and 2.20 pA against 3.5 pA and 2.2 pA
   * - settling times (cases 3 and 4)
     - the transient repeated with gear integration, and C times the swing over the current
     - Gear agrees within 6%, and within 2% with junction areas. The node of lbd_fbuf_1 gives up about 12 fC on its 1.44 V swing, that is 5.4 fC on the output inverter's gates (0.65 um² at 8.3 fF/um², each channel inverted over about 1 V of the swing), 2.1 fC from the keeper's channel (0.42 um² at 8.3 fF/um², inverted down to a threshold of about 1.0 V), about 1.5 fC on the drawn drain junctions (area and field edge, from the ss junction parameters) and about 3 fC of overlap. Over 16.7 pA that gives 0.7 ms against 0.40 ms with junction areas, the estimate taking the least current of the swing.
   * - supply current (case 5)
     - the precharge device alone in saturation
     - 331 uA against 327 uA
   * - output levels (cases 1, 2 and 4)
     - the node against the output in the same run
     - a discharged node with X at 100% (after wake the node is 1 mV below ground, -0.053% of VDD, coupled down as the NMOS sleep device turns on)
