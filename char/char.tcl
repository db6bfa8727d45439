# Domino cell characteriser

namespace eval ::char {
    variable here [file dirname [file normalize [info script]]]
    variable ngspice ngspice
    variable extracted build/extracted

    # Fixed edges before the measured one, and the settling time after it (s)
    variable prepare_at 0.1e-9
    variable prepare_transition 0.1e-9
    variable edge_at 0.6e-9
    variable settle 5e-9
    variable settle_constraint 2e-9

    # Simulator settings of the arc, capacitance and leakage runs: integration
    # method, tolerances and the largest time step (s)
    variable options {method=gear reltol=1e-4 trtol=0.3 bypass=1}
    variable arc_step 200e-12

    # Tolerances and largest time step of a setup or hold run
    variable search_options {reltol=1e-3 trtol=0.15}
    variable search_step 100e-12

    # Half the width of the first bracket of a setup or hold search around the
    # offset that the points before predict (s), and its halvings to 1 ps
    variable guess_width 16e-12
    variable guess_halvings 5

    # Read leakage at the end of a long quiet run, and once more a decade
    # earlier: a node isolated by off devices at -40 C settles over
    # microseconds, so the two readings must agree before the state counts.
    # ngspice takes a supply current as converged within abstol, 1 pA unless
    # set, which is the size of these currents, so the leakage runs tighten it
    # and the runs after them take the default again.
    variable settle_leakage 1e-3
    variable leakage_agree 0.01
    variable leakage_options {abstol=1e-15}
    variable default_options {abstol=1e-12}

    # Wait this much longer before the measured edge of an arc whose earlier
    # edges raise an output, so that the output has settled
    variable evaluate_lead 1.5e-9

    # An output above this fraction of VDD fails a setup or hold
    variable fail_level 0.1

    # Thresholds as fractions of VDD
    variable delay_level 0.5
    variable slew_low 0.2
    variable slew_high 0.8
}
source [file join $::char::here cells.tcl]
source [file join $::char::here liberty.tcl]

# Print one progress line
proc ::char::say {text} {
    puts $text
    flush stdout
}

# Read process, temperature and VDD from a corner name such as ss_100C_1v60
proc ::char::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]{2})$} $name -> process sign degrees volts hundredths]} {
        error "corner $name is not of the form PROCESS_TEMPC_VvHH (tt_025C_1v80)"
    }
    set temp [expr {[scan $degrees %d] * ($sign eq "n" ? -1 : 1)}]
    set vdd [expr {$volts + [scan $hundredths %d] / 100.0}]
    return [dict create name $name process $process temp $temp vdd $vdd]
}

# Full ramp of an edge with a 20% to 80% transition
proc ::char::ramp {transition} {
    variable slew_low
    variable slew_high
    return [expr {$transition / ($slew_high - $slew_low)}]
}

# Time of the measured edge and the end of the run for one transition, with
# the measured edge moved later by a lead
proc ::char::timing {transition {lead 0}} {
    variable edge_at
    variable settle
    set ramp [ramp $transition]
    set edge [expr {$edge_at + $lead + $ramp}]
    return [dict create ramp $ramp edge $edge stop [expr {$edge + $ramp + $settle}]]
}

# Lead of an arc whose edges before the measured one raise an output, which
# must settle before the measured edge
proc ::char::lead {run} {
    variable evaluate_lead
    if {[dict get $run kind] ne "arc"} {
        return 0
    }
    set entry [dict get $::cells::cells [dict get $run cell]]
    foreach output [dict get $entry outputs] {
        set function [dict get $entry function $output]
        if {![::liberty::logic $function [dict get $run levels]] && [::liberty::logic $function [::liberty::state $run]]} {
            return $evaluate_lead
        }
    }
    return 0
}

# Level of every input at time zero: awake, plus the start state
proc ::char::levels {cell start} {
    set inputs [dict get $::cells::cells $cell inputs]
    dict for {pin level} $start {
        if {$pin ni $inputs} {
            error "$cell has no input $pin"
        }
        if {$level ni {0 1}} {
            error "$cell: level of $pin is {$level}, not 0 or 1"
        }
    }

    # Order the pins as the cell lists them after the sleep pins, so that
    # every run of a state names it alike
    set levels $::cells::awake
    foreach pin $inputs {
        if {[dict exists $start $pin]} {
            dict set levels $pin [dict get $start $pin]
        } elseif {![dict exists $levels $pin]} {
            error "$cell: no start level for $pin"
        }
    }
    return $levels
}

# Waveform of one input: a list of times and values
#   edges: {pin edge kind} with kind before, measured, with or together
proc ::char::waveform {pin level edges vdd transition {lead 0}} {
    variable prepare_at
    variable prepare_transition
    set times [timing $transition $lead]
    set points [list 0 [expr {$level * $vdd}]]
    foreach {edge kind} $edges {
        set target [expr {$edge eq "rise" ? 1 : 0}]
        if {$target == $level} {
            error "$pin cannot $edge from $level"
        }
        switch -- $kind {
            before {
                set from $prepare_at
                set to [expr {$prepare_at + [ramp $prepare_transition]}]
            }
            measured - together {
                set from [dict get $times edge]
                set to [expr {$from + [dict get $times ramp]}]
            }
            with {
                set to [dict get $times edge]
                set from [expr {$to - [ramp $prepare_transition]}]
            }
            default {
                error "unknown edge kind $kind"
            }
        }
        lappend points $from [expr {$level * $vdd}] $to [expr {$target * $vdd}]
        set level $target
    }
    return $points
}

# Edges of one pin in a run, in time order
proc ::char::edges_of {pin before measured with {together {}}} {
    set edges {}
    foreach {name edge} $before {
        if {$name eq $pin} {
            lappend edges $edge before
        }
    }
    foreach {name edge} $with {
        if {$name eq $pin} {
            lappend edges $edge with
        }
    }
    foreach {name edge} $together {
        if {$name eq $pin} {
            lappend edges $edge together
        }
    }
    foreach {name edge} $measured {
        if {$name eq $pin} {
            lappend edges $edge measured
        }
    }
    return $edges
}

# Refuse a run that starts with CLK high and an output low before any CLK edge,
# because that output's node then has two stable states and the operating
# point may settle in either
proc ::char::settles {cell levels before what} {
    set entry [dict get $::cells::cells $cell]
    set clock [dict get $entry clock]
    if {![dict get $levels $clock] || $clock in [dict keys $before]} {
        return
    }
    foreach output [dict get $entry outputs] {
        if {![::liberty::logic [dict get $entry function $output] $levels]} {
            error "$cell: $what starts with $clock high and $output low, which the operating point may settle either way"
        }
    }
}

# Runs of the deck: arcs at every grid point, capacitance and leakage at the reference
proc ::char::runs {cells} {
    set runs {}
    foreach cell $cells {
        if {![dict exists $::cells::cells $cell]} {
            error "no cell named $cell in char/cells.tcl"
        }
        set entry [dict get $::cells::cells $cell]
        set outputs [dict get $entry outputs]
        set inputs [dict get $entry inputs]
        set names {}
        foreach arc [dict get $entry arcs] {
            if {[llength $arc] ni {8 9}} {
                error "$cell: arc {$arc} does not have eight or nine fields"
            }
            lassign $arc name output pin edge type start before with together
            if {$output ni $outputs} {
                error "$cell: arc $name drives $output, which is not an output"
            }
            if {$pin ni $inputs} {
                error "$cell: arc $name starts at $pin, which is not an input"
            }
            if {$edge ni {rise fall}} {
                error "$cell: arc $name has an edge {$edge}, not rise or fall"
            }
            if {$name in $names} {
                error "$cell: arc $name is given twice"
            }
            # Refuse an edge of the measured pin that moves together with it
            foreach {other other_edge} $together {
                if {$other eq $pin} {
                    error "$cell: arc $name moves $pin together with its own edge"
                }
            }
            lappend names $name
            set levels [levels $cell $start]
            settles $cell $levels $before "arc $name"
            lappend runs [dict create kind arc cell $cell id ${cell}_$name arc $name \
                output $output pin $pin edge $edge type $type \
                levels $levels before $before with $with together $together]
        }
        set index 0
        foreach run [dict get $entry capacitances] {
            lassign $run pin edge start before
            set levels [levels $cell $start]
            settles $cell $levels $before "capacitance run [incr index]"
            lappend runs [dict create kind capacitance cell $cell id ${cell}_cap$index \
                pin $pin edge $edge levels $levels before $before with {} together {}]
        }
        set index 0
        foreach run [dict get $entry leakage] {
            lassign $run start before
            set levels [levels $cell $start]
            settles $cell $levels $before "leakage run [incr index]"
            lappend runs [dict create kind leakage cell $cell id ${cell}_leak$index \
                pin {} edge {} levels $levels before $before with {} together {}]
        }
        if {[dict exists $entry constraints]} {
            foreach run [dict get $entry constraints] {
                if {[llength $run] != 9} {
                    error "$cell: constraint {$run} does not have nine fields"
                }
                lassign $run name pin edge related related_edge type start before window
                if {$window ni {after before all end}} {
                    error "$cell: constraint $name has an unknown window $window"
                }
                if {$name in $names} {
                    error "$cell: constraint $name is named as another arc or check"
                }
                lappend names $name
                foreach {other other_edge} $before {
                    if {$other eq $pin} {
                        error "$cell: constraint $name moves $other before its edges"
                    }
                }
                lappend runs [dict create kind constraint cell $cell id ${cell}_$name arc $name \
                    pin $pin edge $edge related $related related_edge $related_edge type $type \
                    levels [levels $cell $start] before $before with {} together {} window $window \
                    outputs $outputs]
            }
        }
    }
    return $runs
}

# Source name of an input of a slot
proc ::char::source_name {slot pin} {
    return "v${slot}_[string tolower $pin]"
}

# Node name of a pin of a slot
proc ::char::node {slot pin} {
    return "${slot}_[string tolower $pin]"
}

# Waveforms of every input of one run at one transition
proc ::char::waveforms {run vdd transition} {
    set measured {}
    if {[dict get $run kind] ne "leakage"} {
        set measured [list [dict get $run pin] [dict get $run edge]]
    }
    foreach {pin edge} [concat [dict get $run before] [dict get $run with] [dict get $run together]] {
        if {![dict exists [dict get $run levels] $pin]} {
            error "[dict get $run cell]: edge of unknown pin $pin"
        }
    }
    set result {}
    dict for {pin level} [dict get $run levels] {
        set edges [edges_of $pin [dict get $run before] $measured [dict get $run with] [dict get $run together]]
        dict set result $pin [waveform $pin $level $edges $vdd $transition [lead $run]]
    }
    return $result
}

# Text of a waveform for a SPICE source
proc ::char::pwl {points} {
    set text {}
    foreach value $points {
        lappend text [format %.6g $value]
    }
    return [join $text " "]
}

# Ports of a cell from the extracted netlist
proc ::char::ports {cell path} {
    if {![file isfile $path]} {
        error "missing extracted netlist $path (run signoff extract)"
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$path has no .subckt $cell"
    }
    return $ports
}

# Lines of the kit's combined models for one process: the section of
# sky130.lib.spice as the kit writes it, with each include made absolute.
# ngspice takes about 8 s over a .lib call and longer for each further circuit
# that makes one, while the same lines load in well under a second.
proc ::char::models {process} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "missing kit models $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set folder [file dirname $path]
    set found 0
    set ended 0
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$found} {
            set found [regexp -nocase "^\\.lib\\s+$process\$" $line]
            continue
        }
        if {[regexp -nocase {^\.endl\M} $line]} {
            set ended 1
            break
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $line -> name]} {
            set included [file join $folder $name]
            if {![file isfile $included]} {
                error "section $process of $path includes $name, which is missing"
            }
            lappend lines ".include \"$included\""
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        } else {
            error "section $process of $path holds a line other than .param and .include: $line"
        }
    }
    if {!$found} {
        error "$path has no section $process"
    }
    if {!$ended} {
        error "section $process of $path has no .endl"
    }
    if {![llength [lsearch -all -regexp $lines {^\.include}]]} {
        error "section $process of $path includes no model file"
    }
    return $lines
}

# Netlist of one cell's circuit: the cell with a supply of its own, a source on
# every input and a load on every output
proc ::char::circuit {corner cell} {
    variable extracted
    variable options
    set netlist [file normalize [file join $extracted $cell.spice]]
    set ports [ports $cell $netlist]
    set lines [list "Characterisation of $cell at [dict get $corner name]"]
    lappend lines "* generated by char/char.tcl; each run alters the sources and loads"
    lappend lines {*}[models [dict get $corner process]]
    lappend lines ".include \"$netlist\""
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option gmin=1e-15 klu $options noinit"

    # Tie both supplies and both bodies to the cell's own supply and ground
    set nets {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend nets ${cell}_vdd}
            VGND - VNB {lappend nets 0}
            default {lappend nets [node $cell $port]}
        }
    }
    lappend lines "x$cell [join $nets] $cell"
    lappend lines "v${cell}_vdd ${cell}_vdd 0 [dict get $corner vdd]"
    foreach pin [dict get $::cells::cells $cell inputs] {
        lappend lines "[source_name $cell $pin] [node $cell $pin] 0 pwl(0 0)"
    }
    foreach output [dict get $::cells::cells $cell outputs] {
        lappend lines "c[node $cell $output] [node $cell $output] 0 1f"
    }
    lappend lines ".end"
    return [join $lines "\n"]\n
}

# Lines that set the cell to a run's waveforms and load
proc ::char::alters {run vdd transition load} {
    set cell [dict get $run cell]
    set lines {}
    dict for {pin points} [waveforms $run $vdd [expr {$transition * 1e-9}]] {
        lappend lines "alter @[source_name $cell $pin]\[pwl\] = \[ [pwl $points] \]"
    }
    foreach output [dict get $::cells::cells $cell outputs] {
        lappend lines "alter c[node $cell $output] = [format %.6g [expr {$load * 1e-12}]]"
    }
    return $lines
}

# Transient command of one arc or capacitance run
proc ::char::transient {times} {
    variable arc_step
    set step [expr {min([dict get $times ramp] / 10.0, $arc_step)}]
    return "tran [format %.4g $step] [format %.6g [dict get $times stop]] 0 [format %.4g $arc_step]"
}

# Control lines that print the wall clock and CPU time of the session at the
# end of a phase
proc ::char::mark {phase cell} {
    variable here
    return "shell sh [file join $here usage.sh] $phase $cell"
}

# Control lines of every run of one cell, a phase at a time, with the names
# they print and the transients of each phase
proc ::char::cell_lines {corner cell runs folder} {
    variable settle_leakage
    set vdd [dict get $corner vdd]
    lassign $::cells::reference reference_transition reference_load
    set by_kind {arc {} capacitance {} leakage {} constraint {}}
    foreach run $runs {
        dict lappend by_kind [dict get $run kind] $run
    }
    if {![llength [dict get $by_kind arc]]} {
        error "$cell has no arc to characterise"
    }
    set path [file join $folder $cell.cir]
    if {[regexp {\s} $path]} {
        error "the run folder $folder holds white space, which ngspice's source command cannot take"
    }
    set lines [list "source $path" "save [join [saved $cell] { }]" [mark load $cell]]
    set expected {}
    set counts {}

    # Arcs at every grid point, with one transient for the arcs of the two
    # outputs that the same edge from the same state gives
    set shared {}
    foreach run [dict get $by_kind arc] {
        dict lappend shared [list [dict get $run pin] [dict get $run edge] [dict get $run levels] \
            [dict get $run before] [dict get $run with] [dict get $run together]] $run
    }
    set count 0
    set tindex 0
    foreach transition $::cells::transitions {
        incr tindex
        set lindex 0
        foreach load $::cells::loads {
            incr lindex
            set point "${tindex}_$lindex"
            lappend lines "echo $cell point $point transition $transition load $load"
            dict for {key group} $shared {
                set times [timing [expr {$transition * 1e-9}] [lead [lindex $group 0]]]
                lappend lines {*}[alters [lindex $group 0] $vdd $transition $load] [transient $times]
                incr count
                foreach run $group {
                    foreach {line name} [measures $run $vdd $times $point] {
                        lappend lines $line
                        lappend expected $name
                    }
                }
                lappend lines "destroy all"
            }
        }
    }
    lappend lines [mark arcs $cell]
    dict set counts arcs $count

    # Capacitance at the reference point
    set times [timing [expr {$reference_transition * 1e-9}]]
    set count 0
    foreach run [dict get $by_kind capacitance] {
        lappend lines {*}[alters $run $vdd $reference_transition $reference_load] [transient $times]
        incr count
        foreach {line name} [measures $run $vdd $times ref] {
            lappend lines $line
            lappend expected $name
        }
        lappend lines "destroy all"
    }
    lappend lines [mark capacitance $cell]
    dict set counts capacitance $count

    # Leakage at the end of a long quiet run, whose steps grow once the edges are over
    set times [dict replace $times stop $settle_leakage]
    set count 0
    lappend lines "option $::char::leakage_options"
    foreach run [dict get $by_kind leakage] {
        lappend lines {*}[alters $run $vdd $reference_transition $reference_load]
        lappend lines "tran 1p [format %.6g $settle_leakage] 0 [format %.6g [expr {$settle_leakage / 100.0}]]"
        incr count
        foreach {line name} [measures $run $vdd $times ref] {
            lappend lines $line
            lappend expected $name
        }
        lappend lines "destroy all"
    }
    lappend lines "option $::char::default_options" [mark leakage $cell]
    dict set counts leakage $count

    # Setup and hold, searched by halving at each point of their grid
    lappend lines "option $::char::search_options"
    foreach run [dict get $by_kind constraint] {
        set rindex 0
        foreach related $::cells::related_transitions {
            incr rindex
            set cindex 0
            foreach constrained $::cells::constrained_transitions {
                incr cindex
                set point "${rindex}_$cindex"
                lappend lines "echo $cell [dict get $run arc] point $point related $related constrained $constrained"
                foreach {line name} [search $run $vdd $related $constrained $rindex $cindex] {
                    lappend lines $line
                    if {$name ne ""} {
                        lappend expected $name
                    }
                }
            }
        }
    }
    lappend lines [mark constraints $cell] "remcirc"
    return [dict create lines $lines expected $expected counts $counts]
}

# Write the decks of one corner: a circuit for each cell and the control deck
# that loads them one after another into the one session
proc ::char::deck {corner cells {folder .}} {
    set runs [runs $cells]
    set folder [file normalize $folder]
    set lines [list "Characterisation of [join $cells {, }] at [dict get $corner name]"]
    lappend lines "* generated by char/char.tcl; each cell's circuit is loaded in turn"
    lappend lines ".control" "set num_threads=1" "set noaskquit" [mark start -]
    set circuits {}
    set expected {}
    set counts {}
    foreach cell $cells {
        set own {}
        foreach run $runs {
            if {[dict get $run cell] eq $cell} {
                lappend own $run
            }
        }
        dict set circuits $cell [circuit $corner $cell]
        set part [cell_lines $corner $cell $own $folder]
        lappend lines {*}[dict get $part lines]
        lappend expected {*}[dict get $part expected]
        dict for {phase count} [dict get $part counts] {
            dict incr counts $phase $count
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [dict create text [join $lines "\n"]\n circuits $circuits expected $expected \
        runs $runs transients $counts]
}

# Times of a constraint run: the related edge's midpoint, the end and the ramps (s)
proc ::char::constraint_timing {related constrained} {
    variable prepare_at
    variable prepare_transition
    variable settle_constraint
    set range [expr {$::cells::constraint_range * 1e-9}]
    set related_ramp [ramp [expr {$related * 1e-9}]]
    set constrained_ramp [ramp [expr {$constrained * 1e-9}]]
    set prepared [expr {$prepare_at + [ramp $prepare_transition] + 0.1e-9}]
    set middle [expr {$prepared + $range + $constrained_ramp + $related_ramp / 2.0}]
    set stop [expr {$middle + $range + $constrained_ramp + $settle_constraint}]
    return [dict create middle $middle stop $stop range $range \
        related_ramp $related_ramp constrained_ramp $constrained_ramp]
}

# Waveform of a pin of a constraint run other than the constrained one
proc ::char::constraint_waveform {run pin vdd times} {
    variable prepare_at
    variable prepare_transition
    set level [dict get $run levels $pin]
    set points [list 0 [expr {$level * $vdd}]]
    set edges {}
    foreach {name edge} [dict get $run before] {
        if {$name eq $pin} {
            lappend edges $edge $prepare_at [expr {$prepare_at + [ramp $prepare_transition]}]
        }
    }
    if {$pin eq [dict get $run related]} {
        set half [expr {[dict get $times related_ramp] / 2.0}]
        set middle [dict get $times middle]
        lappend edges [dict get $run related_edge] [expr {$middle - $half}] [expr {$middle + $half}]
    }
    foreach {edge from to} $edges {
        set target [expr {$edge eq "rise" ? 1 : 0}]
        if {$target == $level} {
            error "[dict get $run cell]: $pin cannot $edge from $level"
        }
        lappend points $from [expr {$level * $vdd}] $to [expr {$target * $vdd}]
        set level $target
    }
    return $points
}

# Control lines that set worst_SLOT to the highest level of any output of a
# slot in a window, each taken at its peak and at the window's end
proc ::char::worst {slot outputs start end} {
    if {![llength $outputs]} {
        error "slot $slot has no output to watch"
    }
    set lines {}
    set index 0
    foreach output $outputs {
        set out [node $slot $output]
        set suffix [expr {[incr index] == 1 ? "" : "_$index"}]
        lappend lines \
            "meas tran peak_$slot$suffix max v($out) from=[format %.6g $start] to=[format %.6g $end]" \
            "meas tran last_$slot$suffix find v($out) at=[format %.6g $end]"
        if {$index == 1} {
            lappend lines "let worst_$slot = peak_$slot"
        } else {
            lappend lines "if peak_$slot$suffix > worst_$slot" "let worst_$slot = peak_$slot$suffix" "end"
        }
        lappend lines "if last_$slot$suffix > worst_$slot" "let worst_$slot = last_$slot$suffix" "end"
    }
    return $lines
}

# Control lines of one setup or hold transient at an offset, leaving the
# highest output of its window in the variable worst_SLOT
proc ::char::attempt {steps slot offset transient} {
    set lines [list "let offset_$slot = $offset"]
    lappend lines {*}[lrange $steps 0 2] $transient {*}[lindex $steps 3]
    lappend lines "set worst_$slot = \"\$&worst_$slot\"" "destroy all"
    return $lines
}

# Offset that the results of earlier points of a run predict for a point of
# the grid, or nothing for the first point: the neighbour before it in a row
# or column, a line through the two before it, or a plane through three
proc ::char::guess {id rindex cindex} {
    set known [lmap pair {{0 0} {0 1} {1 0} {1 1} {0 2} {2 0}} {
        lassign $pair r c
        expr {"\$kv_${id}_[expr {$rindex - $r}]_[expr {$cindex - $c}]"}
    }]
    lassign $known - left up corner far_left far_up
    if {$rindex == 1 && $cindex == 1} {
        return ""
    } elseif {$rindex == 1} {
        return [expr {$cindex == 2 ? $left : "$left + 2 * ($left - $far_left)"}]
    } elseif {$cindex == 1} {
        return [expr {$rindex == 2 ? $up : "$up + 2 * ($up - $far_up)"}]
    }
    return "$left + $up - $corner"
}

# Control lines that search the setup or hold of one run at one point of its
# grid by halving the offset between two ends that bracket it. The ends are
# first taken close around the offset that the earlier points predict, and the
# whole range is searched where they do not bracket it. A run fails on the
# highest output in its window or at the window's end, since a maximum over
# time points misses an output still rising as the window closes.
proc ::char::search {run vdd related constrained rindex cindex} {
    variable fail_level
    variable guess_width
    variable guess_halvings
    set point "${rindex}_$cindex"
    set times [constraint_timing $related $constrained]
    set middle [dict get $times middle]
    set stop [dict get $times stop]
    set range [format %.6g [dict get $times range]]
    set ramp [dict get $times constrained_ramp]
    set threshold [format %.6g [expr {$fail_level * $vdd}]]
    set slot [dict get $run cell]
    set id [dict get $run id]
    set result {}

    # Fixed pins and loads
    lassign $::cells::reference reference_transition reference_load
    foreach pin [dict keys [dict get $run levels]] {
        if {$pin eq [dict get $run pin]} {
            continue
        }
        set points [constraint_waveform $run $pin $vdd $times]
        lappend result "alter @[source_name $slot $pin]\[pwl\] = \[ [pwl $points] \]" {}
    }
    foreach output [dict get $run outputs] {
        lappend result "alter c[node $slot $output] = [format %.6g [expr {$reference_load * 1e-12}]]" {}
    }

    # Offset of the constrained edge's midpoint before the related one for a
    # setup, after it for a hold
    set sign [expr {[string match setup* [dict get $run type]] ? "-" : "+"}]
    set level [dict get $run levels [dict get $run pin]]
    set target [expr {[dict get $run edge] eq "rise" ? 1 : 0}]
    if {$target == $level} {
        error "[dict get $run cell]: [dict get $run pin] cannot [dict get $run edge] from $level"
    }
    set from [format %.6g [expr {$level * $vdd}]]
    set to [format %.6g [expr {$target * $vdd}]]
    switch -- [dict get $run window] {
        after {set window [list $middle $stop]}
        before {set window [list 0 $middle]}
        all {set window [list 0 $stop]}
        end {set window [list [expr {$stop - 0.2e-9}] $stop]}
    }
    lassign $window start end
    set steps [list \
        "let begin_$slot = [format %.6g [expr {$middle - $ramp / 2.0}]] $sign offset_$slot" \
        "let end_$slot = begin_$slot + [format %.6g $ramp]" \
        "alter @[source_name $slot [dict get $run pin]]\[pwl\] = \[ 0 $from \$&begin_$slot $from \$&end_$slot $to \]" \
        [worst $slot [dict get $run outputs] $start $end]]
    set transient "tran 2p [format %.6g $stop] 0 [format %.6g $::char::search_step]"

    # Ends of the whole range
    set whole [list "set transients_$slot = 2" "set halvings_$slot = $::cells::halvings"]
    lappend whole {*}[attempt $steps $slot -$range $transient] "set early_$slot = \"\$worst_$slot\""
    lappend whole {*}[attempt $steps $slot $range $transient] "set late_$slot = \"\$worst_$slot\""
    lappend whole "set low_$slot = -$range" "set high_$slot = $range"

    # Ends close around the predicted offset, and the whole range where they miss
    set guess [guess $id $rindex $cindex]
    if {$guess eq ""} {
        set lines $whole
    } else {
        set width [format %.6g $guess_width]
        set lines [list "let guess_$slot = $guess"]
        lappend lines {*}[attempt $steps $slot "guess_$slot - $width" $transient] "set early_$slot = \"\$worst_$slot\""
        lappend lines {*}[attempt $steps $slot "guess_$slot + $width" $transient] "set late_$slot = \"\$worst_$slot\""
        lappend lines "if \$early_$slot > $threshold & \$late_$slot <= $threshold" \
            "let low_$slot = guess_$slot - $width" "set low_$slot = \"\$&low_$slot\"" \
            "let high_$slot = guess_$slot + $width" "set high_$slot = \"\$&high_$slot\"" \
            "set transients_$slot = 2" "set halvings_$slot = $guess_halvings" "else"
        foreach line $whole {
            lappend lines [string map [list "transients_$slot = 2" "transients_$slot = 4"] $line]
        }
        lappend lines "end"
    }
    foreach line $lines {
        lappend result $line {}
    }
    lappend result "echo f_${id}_$point = \$early_$slot" f_${id}_$point
    lappend result "echo p_${id}_$point = \$late_$slot" p_${id}_$point

    # Halvings
    lappend result "repeat \$halvings_$slot" {}
    lappend result "let offset_$slot = (\$low_$slot + \$high_$slot) / 2" {}
    lappend result "set middle_$slot = \"\$&offset_$slot\"" {}
    foreach line [lrange [attempt $steps $slot offset_$slot $transient] 1 end] {
        lappend result $line {}
    }
    lappend result "if \$worst_$slot > $threshold" {} "set low_$slot = \"\$middle_$slot\"" {} \
        "else" {} "set high_$slot = \"\$middle_$slot\"" {} "end" {} "end" {}
    lappend result "echo k_${id}_$point = \$high_$slot" k_${id}_$point
    lappend result "set kv_${id}_$point = \"\$high_$slot\"" {}
    lappend result "let transients_$slot = \$transients_$slot + \$halvings_$slot" {}
    lappend result "echo n_${id}_$point = \$&transients_$slot" n_${id}_$point
    return $result
}

# Vectors that the measures read
proc ::char::saved {cell} {
    set vectors [list "i(v${cell}_vdd)"]
    foreach pin [dict get $::cells::cells $cell inputs] {
        lappend vectors "v([node $cell $pin])" "i([source_name $cell $pin])"
    }
    foreach output [dict get $::cells::cells $cell outputs] {
        lappend vectors "v([node $cell $output])"
    }
    return $vectors
}

# Measure lines of one run at one grid point, with the names they print
proc ::char::measures {run vdd times point} {
    variable delay_level
    variable slew_low
    variable slew_high
    set id [dict get $run id]
    set slot [dict get $run cell]
    set kind [dict get $run kind]
    set edge [dict get $run edge]
    set half [format %.6g [expr {$vdd * $delay_level}]]
    set low [format %.6g [expr {$vdd * $slew_low}]]
    set high [format %.6g [expr {$vdd * $slew_high}]]
    set from [format %.6g [dict get $times edge]]
    set stop [format %.6g [dict get $times stop]]
    set supply "i(v${slot}_vdd)"
    set result {}
    switch -- $kind {
        arc {
            set pin [node $slot [dict get $run pin]]
            set out [node $slot [dict get $run output]]
            set name d_${id}_$point
            lappend result "meas tran $name trig v($pin) val=$half $edge=1 targ v($out) val=$half $edge=1" $name
            set name s_${id}_$point
            if {$edge eq "rise"} {
                lappend result "meas tran $name trig v($out) val=$low rise=1 targ v($out) val=$high rise=1" $name
            } else {
                lappend result "meas tran $name trig v($out) val=$high fall=1 targ v($out) val=$low fall=1" $name
            }
            set name q_${id}_$point
            lappend result "meas tran $name integ $supply from=$from to=$stop" $name
        }
        capacitance {
            set source [source_name $slot [dict get $run pin]]
            set name c_${id}
            lappend result "meas tran $name integ i($source) from=$from to=$stop" $name
        }
        leakage {
            set name l_${id}
            lappend result "meas tran $name find $supply at=$stop" $name
            set name u_${id}
            set earlier [format %.6g [expr {[dict get $times stop] / 10.0}]]
            lappend result "meas tran $name find $supply at=$earlier" $name
        }
    }
    return $result
}

# Tell whether a value is one finite number, as ngspice prints it
proc ::char::finite {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Read the measured values from an ngspice log
proc ::char::results {text expected} {
    set values {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {![regexp {^\s*([a-z]_[A-Za-z0-9_]+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[lsearch -exact $expected $name] < 0} {
            continue
        }
        if {![finite $value]} {
            error "garbled measurement line: $line"
        }
        if {[dict exists $values $name]} {
            error "measurement $name printed twice"
        }
        dict set values $name $value
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "measurement failed: [describe $name]"
        }
    }
    return $values
}

# Name the cell, arc and grid point of a measurement
proc ::char::describe {name} {
    set kinds {d delay s slew q energy c capacitance l leakage
        u "leakage a decade before the end" k constraint n "transients of the search"
        f "output at the early end of the search"
        p "output at the late end of the search"}
    set kind [dict get $kinds [string index $name 0]]

    # Split off the longest cell name, since arc names hold underscores too
    set cell ""
    set rest ""
    foreach known [dict keys $::cells::cells] {
        set prefix "[string index $name 0]_${known}_"
        if {[string match -nocase $prefix* $name] && [string length $known] > [string length $cell]} {
            set cell $known
            set rest [string range $name [string length $prefix] end]
        }
    }
    if {$cell eq ""} {
        return "$kind $name"
    }
    if {[regexp {^[kfpn]$} [string index $name 0]] && [regexp {^(.+)_([0-9]+)_([0-9]+)$} $rest -> arc r c]} {
        set related [lindex $::cells::related_transitions [expr {$r - 1}]]
        set constrained [lindex $::cells::constrained_transitions [expr {$c - 1}]]
        return "$kind of $cell $arc at related transition $related ns, constrained transition $constrained ns"
    }
    if {[regexp {^[dsq]$} [string index $name 0]] && [regexp {^(.+)_([0-9]+)_([0-9]+)$} $rest -> arc t l]} {
        set transition [lindex $::cells::transitions [expr {$t - 1}]]
        set load [lindex $::cells::loads [expr {$l - 1}]]
        return "$kind of $cell arc $arc at transition $transition ns, load $load pF"
    }
    if {[regexp {^[clu]$} [string index $name 0]] && [regexp {^(cap|leak)([0-9]+)$} $rest -> what index]} {
        return "$kind run $index of $cell"
    }
    return "$kind $name"
}

# Write the decks of one corner into a folder and give the control deck's path
proc ::char::write {folder deck} {
    file mkdir $folder
    dict for {cell text} [dict get $deck circuits] {
        set file [open [file join $folder $cell.cir] w]
        puts -nonewline $file $text
        close $file
    }
    set path [file join $folder char.sp]
    set file [open $path w]
    puts -nonewline $file [dict get $deck text]
    close $file
    return $path
}

# Run ngspice on the decks of one corner in a folder and return its log
proc ::char::simulate {folder deck} {
    variable ngspice
    if {[auto_execok $ngspice] eq ""} {
        error "ngspice not found ($ngspice)"
    }
    set path [write $folder $deck]
    set log [file join $folder char.log]
    if {[catch {exec $ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed on $path: [lindex [split $message \n] 0] (see $log)"
    }
    set file [open $log]
    set result [read $file]
    close $file
    return $result
}

# Sum the wall and CPU seconds of each phase from the session's clock marks,
# which must come in the order the deck wrote them
proc ::char::profile {text cells counts} {
    set phases {load arcs capacitance leakage constraints}
    set order [list start -]
    foreach cell $cells {
        foreach phase $phases {
            lappend order $phase $cell
        }
    }
    set marks {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {![string match "usage *" $line]} {
            continue
        }
        if {![regexp {^usage (\S+) (\S+) ([0-9]+\.[0-9]+) ([0-9]+) ([0-9]+)$} $line -> phase cell wall ticks rate] || $rate == 0} {
            error "garbled clock mark: $line"
        }
        lappend marks [list $phase $cell $wall [expr {double($ticks) / $rate}]]
    }
    if {[llength $marks] != [llength $order] / 2} {
        error "the session printed [llength $marks] clock marks, not [expr {[llength $order] / 2}]"
    }
    set result {}
    foreach phase $phases {
        dict set result phases $phase [list 0.0 0.0 [expr {[dict exists $counts $phase] ? [dict get $counts $phase] : 0}]]
    }
    foreach cell $cells {
        dict set result cells $cell {0.0 0.0}
    }
    set previous {}
    foreach mark $marks {phase cell} $order {
        if {[lindex $mark 0] ne $phase || [lindex $mark 1] ne $cell} {
            error "clock mark [lrange $mark 0 1] where $phase $cell was due"
        }
        if {$previous ne ""} {
            set wall [expr {[lindex $mark 2] - [lindex $previous 2]}]
            set cpu [expr {[lindex $mark 3] - [lindex $previous 3]}]
            if {$wall < 0 || $cpu < 0} {
                error "clock mark $phase $cell runs backwards"
            }
            lassign [dict get $result phases $phase] phase_wall phase_cpu count
            dict set result phases $phase [list [expr {$phase_wall + $wall}] [expr {$phase_cpu + $cpu}] $count]
            lassign [dict get $result cells $cell] cell_wall cell_cpu
            dict set result cells $cell [list [expr {$cell_wall + $wall}] [expr {$cell_cpu + $cpu}]]
        }
        set previous $mark
    }
    return $result
}

# Characterise cells at one corner and write its Liberty
proc ::char::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: tclsh char/char.tcl CORNER OUT.lib RUNFOLDER CELL..."
    }
    set cells [lassign $argv name output folder]
    set corner [corner $name]
    say "char: $name: writing the decks for [join $cells {, }]"
    set deck [deck $corner $cells $folder]
    say "char: $name: [llength [dict get $deck expected]] measurements, [::tcl::mathop::+ {*}[dict values [dict get $deck transients]]] transients and the searches"
    set started [clock milliseconds]
    set log [simulate $folder $deck]
    say "char: $name: ngspice took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set values [results $log [dict get $deck expected]]
    set tables [::liberty::tables $corner [dict get $deck runs] $values]

    # Count the transients of the searches, which stop short where a guess brackets
    set counts [dict get $deck transients]
    dict set counts constraints 0
    dict for {key value} $values {
        if {[string match n_* $key]} {
            dict incr counts constraints [expr {int($value)}]
        }
    }

    # Print the profile of the session and keep it beside the log
    set lines {}
    set wall 0.0
    set cpu 0.0
    set profile [profile $log $cells $counts]
    dict for {phase figures} [dict get $profile phases] {
        lassign $figures phase_wall phase_cpu count
        lappend lines [format "char: %s: phase %-11s %4d transients %7.1f s wall %7.1f s CPU" $name $phase $count $phase_wall $phase_cpu]
        set wall [expr {$wall + $phase_wall}]
        set cpu [expr {$cpu + $phase_cpu}]
    }
    dict for {cell figures} [dict get $profile cells] {
        lassign $figures cell_wall cell_cpu
        lappend lines [format "char: %s: cell  %-11s %4s            %7.1f s wall %7.1f s CPU" $name $cell "" $cell_wall $cell_cpu]
    }
    lappend lines [format "char: %s: session %-9s %4s            %7.1f s wall %7.1f s CPU" $name "" "" $wall $cpu]
    foreach line $lines {
        say $line
    }
    set file [open [file join $folder profile.txt] w]
    puts $file [join $lines \n]
    close $file

    file mkdir [file dirname $output]
    ::liberty::write $output $corner $cells $tables
    say "char: $name: wrote $output"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::char::main $::argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
