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

    # Read leakage 200 ns after the last edge, because a node that has just
    # switched still moves by enough at 5 ns to add a few pA
    variable settle_leakage 200e-9
    variable leakage_step 1e-9

    # Largest time step and relative tolerance of a setup or hold run. The
    # searches are most of the characterisation time, and these settings move
    # a constraint by less than one halving step of about 1 ps.
    variable search_step 20e-12
    variable search_reltol 1e-3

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
#   edges: {pin edge kind} with kind before, measured or with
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
            measured {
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
proc ::char::edges_of {pin before measured with} {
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
            if {[llength $arc] != 8} {
                error "$cell: arc {$arc} does not have eight fields"
            }
            lassign $arc name output pin edge type start before with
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
            lappend names $name
            set levels [levels $cell $start]
            settles $cell $levels $before "arc $name"
            lappend runs [dict create kind arc cell $cell id ${cell}_$name arc $name \
                output $output pin $pin edge $edge type $type \
                levels $levels before $before with $with]
        }
        set index 0
        foreach run [dict get $entry capacitances] {
            lassign $run pin edge start before
            set levels [levels $cell $start]
            settles $cell $levels $before "capacitance run [incr index]"
            lappend runs [dict create kind capacitance cell $cell id ${cell}_cap$index \
                pin $pin edge $edge levels $levels before $before with {}]
        }
        set index 0
        foreach run [dict get $entry leakage] {
            lassign $run start before
            set levels [levels $cell $start]
            settles $cell $levels $before "leakage run [incr index]"
            lappend runs [dict create kind leakage cell $cell id ${cell}_leak$index \
                pin {} edge {} levels $levels before $before with {}]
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
                    levels [levels $cell $start] before $before with {} window $window \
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
    foreach {pin edge} [concat [dict get $run before] [dict get $run with]] {
        if {![dict exists [dict get $run levels] $pin]} {
            error "[dict get $run cell]: edge of unknown pin $pin"
        }
    }
    set result {}
    dict for {pin level} [dict get $run levels] {
        set edges [edges_of $pin [dict get $run before] $measured [dict get $run with]]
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

# Plan the transient runs: the grid runs every arc, each in a slot of its
# cell; later runs reuse the slots for capacitance, leakage and the setup and
# hold searches at the reference transition and load, so that the circuit
# stays as small as the arcs need.
proc ::char::plan {runs} {
    set slots {}
    set arcs {}
    set kinds {capacitance {} leakage {} constraint {}}
    foreach run $runs {
        set cell [dict get $run cell]
        set kind [dict get $run kind]
        if {$kind eq "arc"} {
            dict lappend arcs $cell $run
        } else {
            dict with kinds {
                dict lappend $kind $cell $run
            }
        }
    }
    dict for {kind lists} $kinds {
        foreach cell [dict keys $lists] {
            if {![dict exists $arcs $cell]} {
                error "$cell has no arc to characterise"
            }
        }
    }

    # Slots of each cell
    set grid {}
    set rounds {capacitance {} leakage {} constraint {}}
    dict for {cell list} $arcs {
        set count [llength $list]
        for {set index 1} {$index <= $count} {incr index} {
            dict set slots ${cell}_s$index $cell
        }
        set index 0
        foreach run $list {
            lappend grid [dict replace $run slot ${cell}_s[incr index]]
        }

        # Deal the other runs of the cell over its slots, a round at a time
        dict for {kind lists} $kinds {
            if {![dict exists $lists $cell]} {
                continue
            }
            set index 0
            foreach run [dict get $lists $cell] {
                set round [expr {$index / $count}]
                set slot ${cell}_s[expr {$index % $count + 1}]
                dict update rounds $kind found {
                    dict lappend found $round [dict replace $run slot $slot]
                }
                incr index
            }
        }
    }
    return [dict create slots $slots grid $grid extra [dict get $rounds capacitance] \
        leakage [dict get $rounds leakage] constraints [dict get $rounds constraint]]
}

# Lines that set every slot of a round to its run's waveforms and load
proc ::char::setup {runs vdd transition load} {
    set lines {}
    foreach run $runs {
        set slot [dict get $run slot]
        dict for {pin points} [waveforms $run $vdd [expr {$transition * 1e-9}]] {
            lappend lines "alter @[source_name $slot $pin]\[pwl\] = \[ [pwl $points] \]"
        }
        foreach output [dict get $::cells::cells [dict get $run cell] outputs] {
            lappend lines "alter c[node $slot $output] = [format %.6g [expr {$load * 1e-12}]]"
        }
    }
    return $lines
}

# Transient command of one transition
proc ::char::transient {times} {
    set step [expr {min([dict get $times ramp] / 10.0, 20e-12)}]
    return "tran [format %.4g $step] [format %.6g [dict get $times stop]] 0 20p"
}

# Write the whole deck of one corner
proc ::char::deck {corner cells} {
    variable extracted
    variable settle_leakage
    variable leakage_step
    set vdd [dict get $corner vdd]
    set runs [runs $cells]
    set plan [plan $runs]
    lassign $::cells::reference reference_transition reference_load

    # Header
    set lines [list "Characterisation of [join $cells {, }] at [dict get $corner name]"]
    lappend lines "* generated by char/char.tcl; each run alters the sources and loads of the slots"
    lappend lines ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" [dict get $corner process]"
    foreach cell $cells {
        lappend lines ".include \"[file normalize [file join $extracted $cell.spice]]\""
    }
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option gmin=1e-15 klu method=gear reltol=1e-4 trtol=0.15 noinit"
    lappend lines ""

    # Slots, each with its own supply so that energy and leakage are its own
    dict for {slot cell} [dict get $plan slots] {
        set nets {}
        foreach port [ports $cell [file join $extracted $cell.spice]] {
            switch -- $port {
                VPWR - VPB {lappend nets ${slot}_vdd}
                VGND - VNB {lappend nets 0}
                default {lappend nets [node $slot $port]}
            }
        }
        lappend lines "x$slot [join $nets] $cell"
        lappend lines "v${slot}_vdd ${slot}_vdd 0 $vdd"
        foreach pin [dict get $::cells::cells $cell inputs] {
            lappend lines "[source_name $slot $pin] [node $slot $pin] 0 pwl(0 0)"
        }
        foreach output [dict get $::cells::cells $cell outputs] {
            lappend lines "c[node $slot $output] [node $slot $output] 0 1f"
        }
    }

    # Grid of the arcs
    lappend lines "" ".control" "set num_threads=1" "set noaskquit"
    lappend lines "save [join [saved [dict get $plan slots]] { }]"
    set expected {}

    # Run the grid long enough for the latest measured edge
    set lead 0
    foreach run [dict get $plan grid] {
        set lead [expr {max($lead, [lead $run])}]
    }
    set tindex 0
    foreach transition $::cells::transitions {
        incr tindex
        set lindex 0
        set times [timing [expr {$transition * 1e-9}] $lead]
        foreach load $::cells::loads {
            incr lindex
            set point "${tindex}_$lindex"
            lappend lines "echo point $point transition $transition load $load"
            lappend lines {*}[setup [dict get $plan grid] $vdd $transition $load]
            lappend lines [transient $times]
            foreach run [dict get $plan grid] {
                set own [timing [expr {$transition * 1e-9}] [lead $run]]
                foreach {line name} [measures $run $vdd $own $point] {
                    lappend lines $line
                    lappend expected $name
                }
            }
            lappend lines "destroy all"
        }
    }

    # Capacitance at the reference point
    set times [timing [expr {$reference_transition * 1e-9}]]
    dict for {round list} [dict get $plan extra] {
        lappend lines "echo round [expr {$round + 1}] of capacitance"
        lappend lines {*}[setup $list $vdd $reference_transition $reference_load]
        lappend lines [transient $times]
        foreach run $list {
            foreach {line name} [measures $run $vdd $times ref] {
                lappend lines $line
                lappend expected $name
            }
        }
        lappend lines "destroy all"
    }

    # Leakage long after the last edge, with a coarse time step once the cell is still
    set times [dict replace $times stop [expr {[dict get $times edge] + [dict get $times ramp] + $settle_leakage}]]
    dict for {round list} [dict get $plan leakage] {
        lappend lines "echo round [expr {$round + 1}] of leakage"
        lappend lines {*}[setup $list $vdd $reference_transition $reference_load]
        lappend lines "tran 1p [format %.6g [dict get $times stop]] 0 [format %.6g $leakage_step]"
        foreach run $list {
            foreach {line name} [measures $run $vdd $times ref] {
                lappend lines $line
                lappend expected $name
            }
        }
        lappend lines "destroy all"
    }
    # Setup and hold, searched by halving at each point of their grid
    lappend lines "option reltol=[format %.6g $::char::search_reltol]"
    set rindex 0
    foreach related $::cells::related_transitions {
        incr rindex
        set cindex 0
        foreach constrained $::cells::constrained_transitions {
            incr cindex
            set point "${rindex}_$cindex"
            dict for {round list} [dict get $plan constraints] {
                lappend lines "echo constraint round [expr {$round + 1}] point $point related $related constrained $constrained"
                foreach {line name} [search $list $vdd $related $constrained $point] {
                    lappend lines $line
                    if {$name ne ""} {
                        lappend expected $name
                    }
                }
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [dict create text [join $lines "\n"]\n expected $expected runs $runs]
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

# Control lines that search the setup or hold of every run of a round by
# halving the offset, after checking that the two ends of the range bracket it.
# A run fails on the highest output in its window or at the window's end, since
# a maximum over time points misses an output still rising as the window closes.
proc ::char::search {runs vdd related constrained point} {
    variable fail_level
    set times [constraint_timing $related $constrained]
    set middle [dict get $times middle]
    set stop [dict get $times stop]
    set range [dict get $times range]
    set ramp [dict get $times constrained_ramp]
    set threshold [format %.6g [expr {$fail_level * $vdd}]]
    set result {}

    # Fixed pins and loads
    lassign $::cells::reference reference_transition reference_load
    foreach run $runs {
        set slot [dict get $run slot]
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
    }

    # Offset of the constrained edge's midpoint before the related one for a
    # setup, after it for a hold
    set steps {}
    foreach run $runs {
        set slot [dict get $run slot]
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
        dict set steps $slot [list \
            "let begin_$slot = [format %.6g [expr {$middle - $ramp / 2.0}]] $sign offset_$slot" \
            "let end_$slot = begin_$slot + [format %.6g $ramp]" \
            "alter @[source_name $slot [dict get $run pin]]\[pwl\] = \[ 0 $from \$&begin_$slot $from \$&end_$slot $to \]" \
            [worst $slot [dict get $run outputs] $start $end]]
    }
    set transient "tran 2p [format %.6g $stop] 0 [format %.6g $::char::search_step]"

    # Both ends of the range
    foreach {side offset} [list f -$range p $range] {
        foreach run $runs {
            set slot [dict get $run slot]
            lappend result "let offset_$slot = [format %.6g $offset]" {}
            foreach line [lrange [dict get $steps $slot] 0 2] {
                lappend result $line {}
            }
        }
        lappend result $transient {}
        foreach run $runs {
            set slot [dict get $run slot]
            set name ${side}_[dict get $run id]_$point
            foreach line [lindex [dict get $steps $slot] 3] {
                lappend result $line {}
            }
            lappend result "echo $name = \$&worst_$slot" $name
        }
        lappend result "destroy all" {}
    }

    # Halvings
    foreach run $runs {
        set slot [dict get $run slot]
        lappend result "set low_$slot = -[format %.6g $range]" {} "set high_$slot = [format %.6g $range]" {}
    }
    lappend result "repeat $::cells::halvings" {}
    foreach run $runs {
        set slot [dict get $run slot]
        lappend result "let offset_$slot = (\$low_$slot + \$high_$slot) / 2" {}
        lappend result "set middle_$slot = \"\$&offset_$slot\"" {}
        foreach line [lrange [dict get $steps $slot] 0 2] {
            lappend result $line {}
        }
    }
    lappend result $transient {}
    foreach run $runs {
        set slot [dict get $run slot]
        foreach line [lindex [dict get $steps $slot] 3] {
            lappend result $line {}
        }
        lappend result "if worst_$slot > $threshold" {} "set low_$slot = \"\$middle_$slot\"" {} \
            "else" {} "set high_$slot = \"\$middle_$slot\"" {} "end" {}
    }
    lappend result "destroy all" {} "end" {}
    foreach run $runs {
        set slot [dict get $run slot]
        set name k_[dict get $run id]_$point
        lappend result "echo $name = \$high_$slot" $name
    }
    return $result
}

# Vectors that the measures read
proc ::char::saved {slots} {
    set vectors {}
    dict for {slot cell} $slots {
        lappend vectors "i(v${slot}_vdd)"
        foreach pin [dict get $::cells::cells $cell inputs] {
            lappend vectors "v([node $slot $pin])" "i([source_name $slot $pin])"
        }
        foreach output [dict get $::cells::cells $cell outputs] {
            lappend vectors "v([node $slot $output])"
        }
    }
    return $vectors
}

# Measure lines of one run at one grid point, with the names they print
proc ::char::measures {run vdd times point} {
    variable delay_level
    variable slew_low
    variable slew_high
    set id [dict get $run id]
    set slot [dict get $run slot]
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
        k constraint f "output at the early end of the search"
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
    if {[regexp {^[kfp]$} [string index $name 0]] && [regexp {^(.+)_([0-9]+)_([0-9]+)$} $rest -> arc r c]} {
        set related [lindex $::cells::related_transitions [expr {$r - 1}]]
        set constrained [lindex $::cells::constrained_transitions [expr {$c - 1}]]
        return "$kind of $cell $arc at related transition $related ns, constrained transition $constrained ns"
    }
    if {[regexp {^[dsq]$} [string index $name 0]] && [regexp {^(.+)_([0-9]+)_([0-9]+)$} $rest -> arc t l]} {
        set transition [lindex $::cells::transitions [expr {$t - 1}]]
        set load [lindex $::cells::loads [expr {$l - 1}]]
        return "$kind of $cell arc $arc at transition $transition ns, load $load pF"
    }
    if {[regexp {^[cl]$} [string index $name 0]] && [regexp {^(cap|leak)([0-9]+)$} $rest -> what index]} {
        return "$kind run $index of $cell"
    }
    return "$kind $name"
}

# Run ngspice on a deck in a folder and return its log
proc ::char::simulate {folder text} {
    variable ngspice
    if {[auto_execok $ngspice] eq ""} {
        error "ngspice not found ($ngspice)"
    }
    file mkdir $folder
    set deck [file join $folder char.sp]
    set log [file join $folder char.log]
    set file [open $deck w]
    puts -nonewline $file $text
    close $file
    if {[catch {exec $ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: [lindex [split $message \n] 0] (see $log)"
    }
    set file [open $log]
    set result [read $file]
    close $file
    return $result
}

# Characterise cells at one corner and write its Liberty
proc ::char::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: tclsh char/char.tcl CORNER OUT.lib RUNFOLDER CELL..."
    }
    set cells [lassign $argv name output folder]
    set corner [corner $name]
    say "char: $name: writing the deck for [join $cells {, }]"
    set deck [deck $corner $cells]
    say "char: $name: [llength [dict get $deck expected]] measurements in [llength $::cells::transitions] by [llength $::cells::loads] runs"
    set started [clock milliseconds]
    set log [simulate $folder [dict get $deck text]]
    say "char: $name: ngspice took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set values [results $log [dict get $deck expected]]
    set tables [::liberty::tables $corner [dict get $deck runs] $values]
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
