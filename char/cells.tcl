# Cells and arcs to characterise

namespace eval ::cells {
    # Grid of every delay, slew and energy table: input transition (ns, 20% to 80%)
    # and output load (pF). The reference point of the datasheet, 0.1 ns and
    # 0.005 pF, is a grid point.
    variable transitions {0.01 0.04 0.1 0.3 0.6 1.0}
    variable loads {0.0005 0.002 0.005 0.015 0.05}
    variable reference {0.1 0.005}

    # Grid of the setup and hold tables: related pin transition by constrained pin
    # transition (ns), the offsets searched on either side of the related edge (ns),
    # and the halvings of the search
    variable related_transitions {0.04 0.1 0.3}
    variable constrained_transitions {0.04 0.1 0.3}
    variable constraint_range 0.5
    variable halvings 10

    # Pins and levels of an awake cell
    variable awake {SLEEP 0 SLEEP_B 1}
    variable sleep_pins {SLEEP SLEEP_B}

    variable cells {}
}

# Describe one cell.
#   function: Liberty function of each output
#   arcs: {name output pin edge type start before with ?together?}
#     edge     rise or fall of the related pin; the output moves the same way
#     type     Liberty timing_type
#     start    input levels at time zero, a state the operating point settles alone
#     before   pin edges that finish well before the measured edge
#     with     pin edges that end as the measured edge starts
#     together pin edges that start and end with the measured edge
#     Arcs of one output, pin, edge and type are states of one Liberty arc,
#     which keeps at each point the state with the later delay.
#   capacitances: {pin edge start before} runs, one edge of one pin
#   leakage: {start before} awake states
#   constraints: {name pin edge related related_edge type start before window}
#     every output must stay below 10% of VDD in the window, which is after the
#     related edge, before it, all of the run, or the end of the run. Checks of
#     one pin, edge, related pin and type are states of one Liberty check, which
#     keeps the latest offset of its states at each point.
proc ::cells::cell {name args} {
    variable cells
    dict set cells $name $args
}

::cells::cell lbd_fbuf_1 \
    inputs {CLK A SLEEP SLEEP_B} \
    clock CLK \
    outputs {X} \
    function {X "(A&CLK)"} \
    arcs {
        {clk_rise X CLK rise rising_edge {CLK 0 A 1} {} {}}
        {clk_fall X CLK fall falling_edge {CLK 1 A 1} {} {}}
        {a_rise X A rise combinational_rise {CLK 0 A 0} {CLK rise} {}}
    } \
    capacitances {
        {CLK rise {CLK 0 A 0} {}}
        {CLK fall {CLK 0 A 0} {CLK rise}}
        {CLK rise {CLK 0 A 1} {}}
        {CLK fall {CLK 1 A 1} {}}
        {A rise {CLK 0 A 0} {}}
        {A fall {CLK 0 A 1} {}}
        {A rise {CLK 0 A 0} {CLK rise}}
        {SLEEP rise {CLK 0 A 0} {CLK rise}}
        {SLEEP_B fall {CLK 0 A 0} {CLK rise}}
    } \
    leakage {
        {{CLK 0 A 0} {}}
        {{CLK 0 A 0} {CLK rise}}
        {{CLK 1 A 1} {}}
        {{CLK 0 A 1} {}}
    } \
    constraints {
        {setup A fall CLK rise setup_rising {CLK 0 A 1} {} after}
        {hold A rise CLK fall hold_falling {CLK 0 A 0} {CLK rise} all}
    }

# X of lbd_buf_1 falls as CLK falls in two legal states: A fell earlier
# while CLK was high, so the node was held low since the evaluation, or A
# falls together with CLK, so the evaluate fingers fight the precharge until A
# drops below their threshold. The CLK fall arc is taken in both. No legal
# input shows a CLK rise arc, because A is low while CLK is low.
::cells::cell lbd_buf_1 \
    inputs {CLK A SLEEP SLEEP_B} \
    clock CLK \
    outputs {X} \
    function {X "(A)"} \
    arcs {
        {clk_fall X CLK fall falling_edge {CLK 1 A 1} {A fall} {}}
        {clk_fall_a X CLK fall falling_edge {CLK 1 A 1} {} {} {A fall}}
        {a_rise X A rise combinational {CLK 0 A 0} {CLK rise} {}}
        {a_fall X A fall combinational {CLK 1 A 1} {} {CLK fall}}
    } \
    capacitances {
        {CLK rise {CLK 0 A 0} {}}
        {CLK fall {CLK 0 A 0} {CLK rise}}
        {A rise {CLK 0 A 0} {CLK rise}}
        {SLEEP rise {CLK 0 A 0} {CLK rise}}
        {SLEEP_B fall {CLK 0 A 0} {CLK rise}}
    } \
    leakage {
        {{CLK 0 A 0} {}}
        {{CLK 0 A 0} {CLK rise}}
        {{CLK 1 A 1} {}}
    } \
    constraints {
        {setup A fall CLK rise setup_rising {CLK 1 A 1} {CLK fall} end}
        {hold A rise CLK rise hold_rising {CLK 0 A 0} {} before}
    }

# Arcs of the gates are taken with the other inputs at the levels that let the
# measured input control the output, in the slowest such state of a schematic
# probe at 0.1 ns and 5 fF and at 1 ns and 50 fF. The two halves of lbd_black_1
# share their foot, so its CLK rise and PH arcs are slowest with the other
# output evaluating as well, and their energies hold both outputs. Its CLK
# falls are slowest with the other half precharged, which only a precharge and
# evaluation before the measured edge can set, since a precharged half with CLK
# high may settle either way at the operating point. The setup and hold of PH
# are taken in each state in which PH alone decides an output (GL high, PL
# high, or both), because with one of GL and PL low the whole current of PH
# reaches one node, and the checks are latest there.
::cells::cell lbd_and2_1 \
    inputs {CLK A B SLEEP SLEEP_B} \
    clock CLK \
    outputs {X} \
    function {X "(A&B&CLK)"} \
    arcs {
        {clk_rise X CLK rise rising_edge {CLK 0 A 1 B 1} {} {}}
        {clk_fall X CLK fall falling_edge {CLK 1 A 1 B 1} {} {}}
        {a_rise X A rise combinational_rise {CLK 0 A 0 B 1} {CLK rise} {}}
        {b_rise X B rise combinational_rise {CLK 0 A 1 B 0} {CLK rise} {}}
    } \
    capacitances {
        {CLK rise {CLK 0 A 0 B 0} {}}
        {CLK fall {CLK 0 A 0 B 0} {CLK rise}}
        {CLK rise {CLK 0 A 1 B 1} {}}
        {CLK fall {CLK 1 A 1 B 1} {}}
        {A rise {CLK 0 A 0 B 0} {}}
        {A fall {CLK 0 A 1 B 0} {}}
        {A rise {CLK 0 A 0 B 1} {CLK rise}}
        {B rise {CLK 0 A 0 B 0} {}}
        {B fall {CLK 0 A 0 B 1} {}}
        {B rise {CLK 0 A 1 B 0} {CLK rise}}
        {SLEEP rise {CLK 0 A 0 B 0} {CLK rise}}
        {SLEEP_B fall {CLK 0 A 0 B 0} {CLK rise}}
    } \
    leakage {
        {{CLK 0 A 0 B 0} {}}
        {{CLK 0 A 0 B 0} {CLK rise}}
        {{CLK 0 A 0 B 1} {CLK rise}}
        {{CLK 0 A 1 B 0} {CLK rise}}
        {{CLK 1 A 1 B 1} {}}
        {{CLK 0 A 1 B 1} {}}
    } \
    constraints {
        {a_setup A fall CLK rise setup_rising {CLK 0 A 1 B 1} {} after}
        {a_hold A rise CLK fall hold_falling {CLK 0 A 0 B 1} {CLK rise} all}
        {b_setup B fall CLK rise setup_rising {CLK 0 A 1 B 1} {} after}
        {b_hold B rise CLK fall hold_falling {CLK 0 A 1 B 0} {CLK rise} all}
    }

::cells::cell lbd_black_1 \
    inputs {CLK GH PH GL PL SLEEP SLEEP_B} \
    clock CLK \
    outputs {G P} \
    function {G "((GH|(PH&GL))&CLK)" P "(PH&PL&CLK)"} \
    arcs {
        {g_clk_rise G CLK rise rising_edge {CLK 0 GH 0 PH 1 GL 1 PL 1} {} {}}
        {g_clk_fall G CLK fall falling_edge {CLK 0 GH 1 PH 1 GL 1 PL 0} {CLK rise} {}}
        {g_gh_rise G GH rise combinational_rise {CLK 0 GH 0 PH 0 GL 1 PL 0} {CLK rise} {}}
        {g_ph_rise G PH rise combinational_rise {CLK 0 GH 0 PH 0 GL 1 PL 1} {CLK rise} {}}
        {g_gl_rise G GL rise combinational_rise {CLK 0 GH 0 PH 1 GL 0 PL 0} {CLK rise} {}}
        {p_clk_rise P CLK rise rising_edge {CLK 0 GH 1 PH 1 GL 1 PL 1} {} {}}
        {p_clk_fall P CLK fall falling_edge {CLK 0 GH 0 PH 1 GL 0 PL 1} {CLK rise} {}}
        {p_ph_rise P PH rise combinational_rise {CLK 0 GH 0 PH 0 GL 1 PL 1} {CLK rise} {}}
        {p_pl_rise P PL rise combinational_rise {CLK 0 GH 0 PH 1 GL 0 PL 0} {CLK rise} {}}
    } \
    capacitances {
        {CLK rise {CLK 0 GH 0 PH 0 GL 0 PL 0} {}}
        {CLK fall {CLK 0 GH 0 PH 0 GL 0 PL 0} {CLK rise}}
        {CLK rise {CLK 0 GH 1 PH 1 GL 1 PL 1} {}}
        {CLK fall {CLK 1 GH 1 PH 1 GL 1 PL 1} {}}
        {GH rise {CLK 0 GH 0 PH 0 GL 0 PL 0} {}}
        {GH fall {CLK 0 GH 1 PH 0 GL 0 PL 0} {}}
        {GH rise {CLK 0 GH 0 PH 0 GL 0 PL 0} {CLK rise}}
        {PH rise {CLK 0 GH 0 PH 0 GL 0 PL 0} {}}
        {PH fall {CLK 0 GH 0 PH 1 GL 0 PL 0} {}}
        {PH rise {CLK 0 GH 0 PH 0 GL 1 PL 1} {CLK rise}}
        {GL rise {CLK 0 GH 0 PH 0 GL 0 PL 0} {}}
        {GL fall {CLK 0 GH 0 PH 0 GL 1 PL 0} {}}
        {GL rise {CLK 0 GH 0 PH 1 GL 0 PL 0} {CLK rise}}
        {PL rise {CLK 0 GH 0 PH 0 GL 0 PL 0} {}}
        {PL fall {CLK 0 GH 0 PH 0 GL 0 PL 1} {}}
        {PL rise {CLK 0 GH 0 PH 1 GL 0 PL 0} {CLK rise}}
        {SLEEP rise {CLK 0 GH 0 PH 0 GL 0 PL 0} {CLK rise}}
        {SLEEP_B fall {CLK 0 GH 0 PH 0 GL 0 PL 0} {CLK rise}}
    } \
    leakage [concat {
        {{CLK 0 GH 0 PH 0 GL 0 PL 0} {}}
        {{CLK 0 GH 1 PH 1 GL 1 PL 0} {}}
        {{CLK 0 GH 0 PH 1 GL 0 PL 1} {}}
        {{CLK 0 GH 1 PH 1 GL 1 PL 1} {}}
    } [lmap state {
        {0 0 0 0} {0 0 0 1} {0 0 1 0} {0 0 1 1} {0 1 0 0} {0 1 0 1} {0 1 1 0} {0 1 1 1}
        {1 0 0 0} {1 0 0 1} {1 0 1 0} {1 0 1 1} {1 1 0 0} {1 1 0 1} {1 1 1 0} {1 1 1 1}
    } {
        lassign $state gh ph gl pl
        list [list CLK 0 GH $gh PH $ph GL $gl PL $pl] {CLK rise}
    }]] \
    constraints {
        {gh_setup GH fall CLK rise setup_rising {CLK 0 GH 1 PH 0 GL 0 PL 0} {} after}
        {gh_setup_gl GH fall CLK rise setup_rising {CLK 0 GH 1 PH 0 GL 1 PL 0} {} after}
        {gh_setup_pl GH fall CLK rise setup_rising {CLK 0 GH 1 PH 0 GL 0 PL 1} {} after}
        {gh_setup_glpl GH fall CLK rise setup_rising {CLK 0 GH 1 PH 0 GL 1 PL 1} {} after}
        {gh_setup_ph GH fall CLK rise setup_rising {CLK 0 GH 1 PH 1 GL 0 PL 0} {} after}
        {gh_hold GH rise CLK fall hold_falling {CLK 0 GH 0 PH 0 GL 0 PL 0} {CLK rise} all}
        {gh_hold_gl GH rise CLK fall hold_falling {CLK 0 GH 0 PH 0 GL 1 PL 0} {CLK rise} all}
        {gh_hold_pl GH rise CLK fall hold_falling {CLK 0 GH 0 PH 0 GL 0 PL 1} {CLK rise} all}
        {gh_hold_glpl GH rise CLK fall hold_falling {CLK 0 GH 0 PH 0 GL 1 PL 1} {CLK rise} all}
        {gh_hold_ph GH rise CLK fall hold_falling {CLK 0 GH 0 PH 1 GL 0 PL 0} {CLK rise} all}
        {ph_setup PH fall CLK rise setup_rising {CLK 0 GH 0 PH 1 GL 1 PL 1} {} after}
        {ph_setup_g PH fall CLK rise setup_rising {CLK 0 GH 0 PH 1 GL 1 PL 0} {} after}
        {ph_setup_p PH fall CLK rise setup_rising {CLK 0 GH 0 PH 1 GL 0 PL 1} {} after}
        {ph_hold PH rise CLK fall hold_falling {CLK 0 GH 0 PH 0 GL 1 PL 1} {CLK rise} all}
        {ph_hold_g PH rise CLK fall hold_falling {CLK 0 GH 0 PH 0 GL 1 PL 0} {CLK rise} all}
        {ph_hold_p PH rise CLK fall hold_falling {CLK 0 GH 0 PH 0 GL 0 PL 1} {CLK rise} all}
        {gl_setup GL fall CLK rise setup_rising {CLK 0 GH 0 PH 1 GL 1 PL 0} {} after}
        {gl_hold GL rise CLK fall hold_falling {CLK 0 GH 0 PH 1 GL 0 PL 0} {CLK rise} all}
        {pl_setup PL fall CLK rise setup_rising {CLK 0 GH 0 PH 1 GL 0 PL 1} {} after}
        {pl_hold PL rise CLK fall hold_falling {CLK 0 GH 0 PH 1 GL 0 PL 0} {CLK rise} all}
    }
