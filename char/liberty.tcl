# Liberty writer

namespace eval ::liberty {
    variable library lbdomino
    variable lef_folder build/lef
    variable max_transition 1.0
}

# Final input levels of a run: its start state after the edges before the measured one
proc ::liberty::state {run} {
    set levels [dict get $run levels]
    foreach {pin edge} [dict get $run before] {
        dict set levels $pin [expr {$edge eq "rise" ? 1 : 0}]
    }
    return $levels
}

# Input levels at the end of an arc run
proc ::liberty::ended {run} {
    set levels [state $run]
    foreach {pin edge} [concat [dict get $run with] [dict get $run together] [list [dict get $run pin] [dict get $run edge]]] {
        dict set levels $pin [expr {$edge eq "rise" ? 1 : 0}]
    }
    return $levels
}

# Value of a Liberty function of & | ! and parentheses in a state
proc ::liberty::logic {function levels} {
    set text $function
    foreach name [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]] {
        if {![dict exists $levels $name]} {
            error "function $function names $name, which has no level"
        }
        regsub -all "\\m$name\\M" $text [dict get $levels $name] text
    }
    if {![regexp {^[01()&|! ]*$} $text]} {
        error "function $function holds an operator other than & | !"
    }
    if {[catch {expr [string map {& " && " | " || "} $text]} value]} {
        error "garbled function $function"
    }
    return $value
}

# Level of an output after its inputs move from one state to the next, by its
# function, except that a high output stays high while CLK stays high, because
# only the precharge raises its node again
proc ::liberty::held {function clock level from to} {
    set next [logic $function $to]
    if {$level && [dict get $from $clock] && [dict get $to $clock]} {
        return 1
    }
    return $next
}

# Outputs that an arc run raises, by the cell's functions; the measured output
# must move with the arc's edge
proc ::liberty::rising {run} {
    set cell [dict get $run cell]
    set entry [dict get $::cells::cells $cell]
    set clock [dict get $entry clock]
    set raised {}
    foreach output [dict get $entry outputs] {
        set function [dict get $entry function $output]
        set start [logic $function [dict get $run levels]]
        set from [held $function $clock $start [dict get $run levels] [state $run]]
        set to [held $function $clock $from [state $run] [ended $run]]
        if {$output eq [dict get $run output]} {
            set moved [expr {$from == $to ? "" : ($to ? "rise" : "fall")}]
            if {$moved ne [dict get $run edge]} {
                error "arc [dict get $run arc] of $cell does not [dict get $run edge] $output by its function $function"
            }
        }
        if {!$from && $to} {
            lappend raised $output
        }
    }
    return $raised
}

# Liberty condition of a state, leaving out the sleep pins
proc ::liberty::when {levels} {
    set terms {}
    dict for {pin level} $levels {
        if {$pin in $::cells::sleep_pins} {
            continue
        }
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms "&"]
}

# Fetch one measured value
proc ::liberty::value {values name} {
    if {![dict exists $values $name]} {
        error "measurement failed: [::char::describe $name]"
    }
    set value [dict get $values $name]
    if {![::char::finite $value]} {
        error "garbled measurement: [::char::describe $name] is {$value}"
    }
    return $value
}

# Supply current of a leakage run, which must agree with the reading a decade
# before the end of the run within the characteriser's share or 0.01 pA
proc ::liberty::settled {values id} {
    set current [value $values l_$id]
    set earlier [value $values u_$id]
    set allowed [expr {max(abs($current) * $::char::leakage_agree, 1e-14)}]
    if {abs($current - $earlier) > $allowed} {
        error "not settled: [::char::describe l_$id] is $current A at the end of the run and $earlier A a decade before"
    }
    return $current
}

# Add one state to the entries of a cell: an entry with the same keys takes
# it through the merge command, and a state that matches none is added
proc ::liberty::fold {entries state keys merge} {
    set result {}
    set merged 0
    foreach known $entries {
        set same 1
        foreach key $keys {
            if {[dict get $known $key] ne [dict get $state $key]} {
                set same 0
            }
        }
        if {!$same} {
            lappend result $known
            continue
        }
        lappend result [{*}$merge $known $state]
        set merged 1
    }
    if {!$merged} {
        lappend result $state
    }
    return $result
}

# Add one state of a setup or hold to the checks of a cell. A check already
# taken in another state keeps the later offset of the two at each point.
proc ::liberty::check {checks state} {
    return [fold $checks $state {pin related type edge} ::liberty::latest]
}

# Merge two states of one setup or hold, keeping the later offset at each point
proc ::liberty::latest {known state} {
    set rows [dict get $known values]
    set other [dict get $state values]
    if {[llength $rows] != [llength $other]} {
        error "states of the [dict get $state pin] [dict get $state type] check have [llength $rows] and [llength $other] rows"
    }
    set latest {}
    foreach row $rows other_row $other {
        if {[llength $row] != [llength $other_row]} {
            error "states of the [dict get $state pin] [dict get $state type] check have rows of [llength $row] and [llength $other_row] values"
        }
        lappend latest [lmap value $row other_value $other_row {expr {max($value, $other_value)}}]
    }
    return [dict replace $known values $latest]
}

# Add one state of a delay arc to the arcs of a cell. An arc already taken in
# another state keeps, at each point, the delay, slew and energy of the state
# whose delay is later, and of the state taken first where the two are equal.
proc ::liberty::arc {arcs state} {
    return [fold $arcs $state {output pin type edge} ::liberty::slower]
}

# Merge two states of one delay arc, keeping the state with the later delay at each point
proc ::liberty::slower {known state} {
    # Refuse states whose tables differ in size
    set shape [lmap row [dict get $known delay] {llength $row}]
    foreach source [list $known $state] {
        foreach table {delay slew energy} {
            if {[lmap row [dict get $source $table] {llength $row}] ne $shape} {
                error "states of the [dict get $state pin] to [dict get $state output] [dict get $state type] arc have tables of unequal size"
            }
        }
    }

    # Keep the later state at each point
    set later [dict create delay {} slew {} energy {}]
    foreach delay_row [dict get $known delay] slew_row [dict get $known slew] energy_row [dict get $known energy] \
        other_delay [dict get $state delay] other_slew [dict get $state slew] other_energy [dict get $state energy] {
        set picked [dict create delay {} slew {} energy {}]
        foreach delay $delay_row slew $slew_row energy $energy_row \
            next_delay $other_delay next_slew $other_slew next_energy $other_energy {
            if {double($next_delay) > double($delay)} {
                lassign [list $next_delay $next_slew $next_energy] delay slew energy
            }
            dict lappend picked delay $delay
            dict lappend picked slew $slew
            dict lappend picked energy $energy
        }
        foreach table {delay slew energy} {
            dict lappend later $table [dict get $picked $table]
        }
    }
    return [dict merge $known $later]
}

# Turn the measurements of one corner into tables per cell
#   delays and slews in ns, energies in pJ, capacitances in pF, leakage in nW
proc ::liberty::tables {corner runs values} {
    set vdd [dict get $corner vdd]
    set tables {}
    foreach run $runs {
        dict set tables [dict get $run cell] {arcs {} capacitance {} leakage {} constraints {}}
    }

    # Leakage of every state first, so that each arc's energy can leave out its own
    set leaking {}
    foreach run $runs {
        if {[dict get $run kind] eq "leakage"} {
            set current [settled $values [dict get $run id]]
            dict set leaking [dict get $run cell] [when [state $run]] [expr {-$current}]
        }
    }
    foreach run $runs {
        set cell [dict get $run cell]
        set id [dict get $run id]
        switch -- [dict get $run kind] {
            arc {
                set final [when [ended $run]]
                if {![dict exists $leaking $cell $final]} {
                    error "no leakage run of $cell in the state $final that arc [dict get $run arc] ends in"
                }
                set leakage [dict get $leaking $cell $final]
                set raised [llength [rising $run]]

                # Let a CLK rise hand charge back to the supply, as it does through the
                # gate overlap of a wide precharge device at a small load. A charge of
                # exactly zero is an integral that ngspice took past the end of the run.
                set returns [expr {[dict get $run pin] eq [dict get $::cells::cells $cell clock]
                    && [dict get $run edge] eq "rise"}]
                set delays {}
                set slews {}
                set energies {}
                set t 0
                foreach transition $::cells::transitions {
                    incr t
                    set times [::char::timing [expr {$transition * 1e-9}]]
                    set window [expr {[dict get $times stop] - [dict get $times edge]}]
                    set l 0
                    set delay_row {}
                    set slew_row {}
                    set energy_row {}
                    foreach load $::cells::loads {
                        incr l
                        set point ${t}_$l
                        set delay [value $values d_${id}_$point]
                        set slew [value $values s_${id}_$point]
                        # Allow a negative delay, as the precharge of a footless cell can
                        # beat a slow falling input past its midpoint, but not an output
                        # that moved before the input began to
                        if {$delay <= -[dict get $times ramp] / 2.0 || $slew <= 0} {
                            error "measurement out of range: [::char::describe d_${id}_$point] gives delay $delay s and slew $slew s"
                        }
                        set charge [value $values q_${id}_$point]
                        set supplied [expr {-$charge * $vdd}]
                        if {$charge == 0 || ($supplied < 0 && !$returns)} {
                            error "measurement out of range: [::char::describe q_${id}_$point] gives a supply charge of $charge C"
                        }
                        # Leave out the charge of every load that the run raises
                        set energy [expr {$supplied - $leakage * $vdd * $window - $raised * $load * 1e-12 * $vdd * $vdd}]
                        lappend delay_row [expr {$delay * 1e9}]
                        lappend slew_row [expr {$slew * 1e9}]
                        lappend energy_row [expr {$energy * 1e12}]
                    }
                    lappend delays $delay_row
                    lappend slews $slew_row
                    lappend energies $energy_row
                }
                dict set tables $cell arcs [arc [dict get $tables $cell arcs] [dict create \
                    output [dict get $run output] pin [dict get $run pin] \
                    edge [dict get $run edge] type [dict get $run type] \
                    delay $delays slew $slews energy $energies]]
            }
            capacitance {
                set pin [dict get $run pin]
                set source_charge [value $values c_$id]
                set capacitance [expr {-$source_charge / $vdd * 1e12}]
                if {[dict get $run edge] eq "fall"} {
                    set capacitance [expr {-$capacitance}]
                }
                if {$capacitance <= 0} {
                    error "measurement out of range: capacitance of $cell pin $pin is $capacitance pF"
                }
                set key [list $pin [dict get $run edge]]
                set known [expr {[dict exists $tables $cell capacitance $key] ? [dict get $tables $cell capacitance $key] : 0}]
                dict set tables $cell capacitance $key [expr {max($known, $capacitance)}]
            }
            constraint {
                set rows {}
                set threshold [expr {$::char::fail_level * $vdd}]
                set r 0
                foreach related $::cells::related_transitions {
                    incr r
                    set c 0
                    set row {}
                    foreach constrained $::cells::constrained_transitions {
                        incr c
                        set point ${r}_$c
                        set early [value $values f_${id}_$point]
                        set late [value $values p_${id}_$point]
                        if {$early <= $threshold || $late >= $threshold} {
                            error "not bracketed: [::char::describe k_${id}_$point]: the output peaks at $early V at the early end and $late V at the late end of the search, against $threshold V"
                        }
                        lappend row [expr {[value $values k_${id}_$point] * 1e9}]
                    }
                    lappend rows $row
                }
                dict set tables $cell constraints [check [dict get $tables $cell constraints] \
                    [dict create pin [dict get $run pin] related [dict get $run related] \
                    type [dict get $run type] edge [dict get $run edge] values $rows]]
            }
            leakage {
                set current [settled $values $id]
                set power [expr {-$current * $vdd * 1e9}]
                set leakage [dict get $tables $cell leakage]
                lappend leakage [list [when [state $run]] $power]
                dict set tables $cell leakage $leakage
            }
        }
    }
    return $tables
}

# Cell area from its LEF abstract
proc ::liberty::area {cell} {
    variable lef_folder
    set path [file join $lef_folder $cell.lef]
    if {![file isfile $path]} {
        error "missing LEF $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "$path has no SIZE line"
    }
    return [format %.3f [expr {$width * $height}]]
}

# Format a number list for Liberty
proc ::liberty::numbers {list} {
    set text {}
    foreach value $list {
        lappend text [format %.6f $value]
    }
    return "\"[join $text {, }]\""
}

# Format one table group, by default on the grid of the delay tables
proc ::liberty::table {indent name template rows {first {}} {second {}}} {
    if {$first eq ""} {
        set first $::cells::transitions
        set second $::cells::loads
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1([numbers $first]);"
    lappend lines "$pad    index_2([numbers $second]);"
    set formatted {}
    foreach row $rows {
        lappend formatted [numbers $row]
    }
    lappend lines "$pad    values([join $formatted ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return [join $lines "\n"]
}

# Capacitance of one pin, the larger of any state for each edge
proc ::liberty::capacitance {tables cell pin} {
    set rise {}
    set fall {}
    if {[dict exists $tables $cell capacitance [list $pin rise]]} {
        set rise [dict get $tables $cell capacitance [list $pin rise]]
    }
    if {[dict exists $tables $cell capacitance [list $pin fall]]} {
        set fall [dict get $tables $cell capacitance [list $pin fall]]
    }
    if {$rise eq "" && $fall eq ""} {
        error "no capacitance run for $cell pin $pin"
    }
    if {$rise eq ""} {
        set rise $fall
    }
    if {$fall eq ""} {
        set fall $rise
    }
    return [list [expr {max($rise, $fall)}] $rise $fall]
}

# Write the Liberty of one corner
proc ::liberty::write {path corner cells tables} {
    variable library
    variable max_transition
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set max_load [lindex $::cells::loads end]
    set count [llength $::cells::transitions]
    set size [llength $::cells::loads]

    # Library header
    set out {}
    lappend out "/* Generated by char/char.tcl from build/extracted at $name; do not edit. */"
    lappend out "library (\"${library}__$name\") \{"
    lappend out "    technology (\"cmos\");"
    lappend out "    delay_model : \"table_lookup\";"
    lappend out "    time_unit : \"1ns\";"
    lappend out "    voltage_unit : \"1V\";"
    lappend out "    current_unit : \"1mA\";"
    lappend out "    leakage_power_unit : \"1nW\";"
    lappend out "    pulling_resistance_unit : \"1kohm\";"
    lappend out "    capacitive_load_unit (1.0, \"pf\");"
    foreach edge {rise fall} {
        lappend out "    input_threshold_pct_$edge : 50.0;"
        lappend out "    output_threshold_pct_$edge : 50.0;"
        lappend out "    slew_lower_threshold_pct_$edge : 20.0;"
        lappend out "    slew_upper_threshold_pct_$edge : 80.0;"
    }
    lappend out "    slew_derate_from_library : 1.0;"
    lappend out "    default_max_transition : $max_transition;"
    lappend out "    nom_process : 1.0;"
    lappend out "    nom_temperature : $temp;"
    lappend out "    nom_voltage : $vdd;"
    lappend out "    operating_conditions (\"$name\") \{"
    lappend out "        process : 1.0;"
    lappend out "        temperature : $temp;"
    lappend out "        voltage : $vdd;"
    lappend out "    \}"
    lappend out "    default_operating_conditions : \"$name\";"
    lappend out "    lu_table_template (\"delay_${count}x$size\") \{"
    lappend out "        variable_1 : \"input_net_transition\";"
    lappend out "        variable_2 : \"total_output_net_capacitance\";"
    lappend out "        index_1([numbers $::cells::transitions]);"
    lappend out "        index_2([numbers $::cells::loads]);"
    lappend out "    \}"
    set related_count [llength $::cells::related_transitions]
    set constrained_count [llength $::cells::constrained_transitions]
    set constraint_template constraint_${related_count}x$constrained_count
    lappend out "    lu_table_template (\"$constraint_template\") \{"
    lappend out "        variable_1 : \"related_pin_transition\";"
    lappend out "        variable_2 : \"constrained_pin_transition\";"
    lappend out "        index_1([numbers $::cells::related_transitions]);"
    lappend out "        index_2([numbers $::cells::constrained_transitions]);"
    lappend out "    \}"
    lappend out "    power_lut_template (\"energy_${count}x$size\") \{"
    lappend out "        variable_1 : \"input_transition_time\";"
    lappend out "        variable_2 : \"total_output_net_capacitance\";"
    lappend out "        index_1([numbers $::cells::transitions]);"
    lappend out "        index_2([numbers $::cells::loads]);"
    lappend out "    \}"

    foreach cell $cells {
        if {![dict exists $tables $cell]} {
            error "no measurements for $cell"
        }
        set entry [dict get $::cells::cells $cell]
        set leakage [dict get $tables $cell leakage]
        set total 0.0
        foreach item $leakage {
            set total [expr {$total + [lindex $item 1]}]
        }
        lappend out "    cell (\"$cell\") \{"
        lappend out "        area : [area $cell];"
        lappend out "        cell_leakage_power : [format %.6f [expr {$total / [llength $leakage]}]];"
        foreach item $leakage {
            lassign $item condition power
            lappend out "        leakage_power () \{"
            lappend out "            value : [format %.6f $power];"
            lappend out "            when : \"$condition\";"
            lappend out "        \}"
        }
        foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
            lappend out "        pg_pin (\"$pin\") \{"
            lappend out "            pg_type : \"$type\";"
            lappend out "            voltage_name : \"$pin\";"
            lappend out "        \}"
        }

        # Inputs
        foreach pin [dict get $entry inputs] {
            lassign [capacitance $tables $cell $pin] capacitance rise fall
            lappend out "        pin (\"$pin\") \{"
            lappend out "            direction : \"input\";"
            if {$pin eq [dict get $entry clock]} {
                lappend out "            clock : \"true\";"
            }
            lappend out "            capacitance : [format %.6f $capacitance];"
            lappend out "            rise_capacitance : [format %.6f $rise];"
            lappend out "            fall_capacitance : [format %.6f $fall];"
            lappend out "            max_transition : $max_transition;"
            lappend out "            related_ground_pin : \"VGND\";"
            lappend out "            related_power_pin : \"VPWR\";"
            foreach check [dict get $tables $cell constraints] {
                if {[dict get $check pin] ne $pin} {
                    continue
                }
                lappend out "            timing () \{"
                lappend out "                related_pin : \"[dict get $check related]\";"
                lappend out "                timing_type : \"[dict get $check type]\";"
                lappend out [table 16 [dict get $check edge]_constraint $constraint_template [dict get $check values] \
                    $::cells::related_transitions $::cells::constrained_transitions]
                lappend out "            \}"
            }
            lappend out "        \}"
        }

        # Outputs with their arcs and energies
        foreach output [dict get $entry outputs] {
            lappend out "        pin (\"$output\") \{"
            lappend out "            direction : \"output\";"
            lappend out "            function : \"[dict get $entry function $output]\";"
            lappend out "            max_capacitance : $max_load;"
            lappend out "            related_ground_pin : \"VGND\";"
            lappend out "            related_power_pin : \"VPWR\";"
            set groups [groups [dict get $tables $cell arcs] $output]
            dict for {key arcs} $groups {
                lassign $key pin type
                lappend out "            timing () \{"
                lappend out "                related_pin : \"$pin\";"
                lappend out "                timing_type : \"$type\";"
                if {$type in {combinational combinational_rise combinational_fall}} {
                    lappend out "                timing_sense : \"positive_unate\";"
                }
                foreach arc $arcs {
                    set edge [dict get $arc edge]
                    lappend out [table 16 cell_$edge delay_${count}x$size [dict get $arc delay]]
                    lappend out [table 16 ${edge}_transition delay_${count}x$size [dict get $arc slew]]
                }
                lappend out "            \}"
            }
            dict for {pin arcs} [energy_groups [dict get $tables $cell arcs] $output] {
                lappend out "            internal_power () \{"
                lappend out "                related_pin : \"$pin\";"
                foreach arc $arcs {
                    set edge [dict get $arc edge]
                    lappend out [table 16 ${edge}_power energy_${count}x$size [dict get $arc energy]]
                }
                lappend out "            \}"
            }
            lappend out "        \}"
        }
        lappend out "    \}"
    }
    lappend out "\}"

    set file [open $path w]
    puts $file [join $out "\n"]
    close $file
}

# Arcs of one output grouped by related pin and timing type, rise before fall
proc ::liberty::groups {arcs output} {
    set groups {}
    foreach edge {rise fall} {
        foreach arc $arcs {
            if {[dict get $arc output] ne $output || [dict get $arc edge] ne $edge} {
                continue
            }
            dict lappend groups [list [dict get $arc pin] [dict get $arc type]] $arc
        }
    }
    return $groups
}

# Arcs of one output grouped by related pin for internal power, rise before fall
proc ::liberty::energy_groups {arcs output} {
    set groups {}
    foreach edge {rise fall} {
        foreach arc $arcs {
            if {[dict get $arc output] ne $output || [dict get $arc edge] ne $edge} {
                continue
            }
            dict lappend groups [dict get $arc pin] $arc
        }
    }
    return $groups
}
