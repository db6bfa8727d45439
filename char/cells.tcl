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
#   arcs: {name output pin edge type start before with}
#     edge     rise or fall of the related pin; the output moves the same way
#     type     Liberty timing_type
#     start    input levels at time zero, a state the operating point settles alone
#     before   pin edges that finish well before the measured edge
#     with     pin edges that end as the measured edge starts
#   capacitances: {pin edge start before} runs, one edge of one pin
#   leakage: {start before} awake states
#   constraints: {name pin edge related related_edge type start before window}
#     the output must stay below 10% of VDD in the window, which is after the
#     related edge, before it, all of the run, or the end of the run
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

::cells::cell lbd_buf_1 \
    inputs {CLK A SLEEP SLEEP_B} \
    clock CLK \
    outputs {X} \
    function {X "(A)"} \
    arcs {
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
