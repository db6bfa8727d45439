# Characteriser tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
source [file join $root char char.tcl]
source [file join $root benches kit.tcl]
source [file join $here readers.tcl]
set cases [file join $here cases char]
cd $root

# Search setup and hold at the reference transition only, which keeps the run near half a minute
set ::cells::related_transitions {0.1}
set ::cells::constrained_transitions {0.1}

set cells {lbd_fbuf_1 lbd_buf_1}
set typical tt_025C_1v80
set scratch [file join $root build tests char_[pid]]
file delete -force $scratch
file mkdir $scratch

# Copy one extracted netlist into the scratch folder, extracting it first if it is missing
proc snapshot {cell} {
    set netlist [file join $::root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        puts "  running signoff extract for $cell"
        if {[catch {exec signoff extract signoff/lbdomino.toml $cell 2>@1} message]} {
            error "signoff extract failed on $cell: $message"
        }
    }
    file copy -force $netlist [file join $::scratch extracted $cell.spice]
    return ok
}

# Run the command line and give its exit status and the last line it printed
proc command {args} {
    set status [catch {exec tclsh [file join $::root char char.tcl] {*}$args 2>@1} output options]
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
        set code [lindex [dict get $options -errorcode] 2]
        return [list $code [lindex [split [string trim $output] "\n"] end]]
    }
    return [list 0 {}]
}

# Name a grid point by its indexes, as the messages do
proc point {t l} {
    set transition [lindex $::cells::transitions [expr {$t - 1}]]
    set load [lindex $::cells::loads [expr {$l - 1}]]
    return "transition $transition ns, load $load pF"
}

# Give a log with one measurement line removed, or its value replaced
proc edited {log name {value ""}} {
    set pattern "^$name\\s*=.*\$"
    set replacement [expr {$value eq "" ? "" : "$name = $value"}]
    if {[regsub -all -line $pattern $log $replacement result] != 1} {
        error "the log does not print $name exactly once"
    }
    return $result
}

# Give the measured values of the typical run with some replaced
proc measured {args} {
    set values $::values
    foreach {name value} $args {
        if {![dict exists $values $name]} {
            error "no measurement $name"
        }
        dict set values $name $value
    }
    return $values
}

# Turn values into tables, and tell whether they pass
proc tables {values} {
    ::liberty::tables $::corner [dict get $::deck runs] $values
    return ok
}

# Write the Liberty of one log and give its text
proc liberty {log name} {
    set values [::char::results $log [dict get $::deck expected]]
    set tables [::liberty::tables $::corner [dict get $::deck runs] $values]
    set path [file join $::scratch $name.lib]
    ::liberty::write $path $::corner $::cells $tables
    return [slurp $path]
}

# Give the simulator settings of the decks of one corner: threads, gmin, the
# kit's section, temperature and supply of every circuit
proc settings {deck} {
    set lines [split [dict get $deck text] "\n"]
    set start [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    if {$start < 0 || $end < $start} {
        error "the deck has no control block"
    }
    set inside [lsearch -all -inline -regexp [lrange $lines $start $end] {num_threads}]
    set outside [lsearch -all -inline -regexp [concat [lrange $lines 0 $start] [lrange $lines $end end]] {num_threads}]
    set result [list threads $inside elsewhere $outside]

    # Read each circuit alike, and give one set of figures when they agree
    set circuits {}
    dict for {cell text} [dict get $deck circuits] {
        set gmin {}
        foreach line [lsearch -all -inline -regexp [split $text "\n"] {^\.option}] {
            foreach {- value} [regexp -all -inline {(?:^|\s)gmin=(\S+)} $line] {
                lappend gmin $value
            }
        }
        if {![regexp -line {^\.include\s+"([^"]+)/continuous/parameters_fet_([a-z]+)\.spice"$} $text -> models section]} {
            error "the circuit of $cell includes no FET parameters of the kit"
        }
        if {![regexp -line {^\.temp\s+(\S+)$} $text -> temp]} {
            error "the circuit of $cell has no .temp line"
        }
        if {![regexp -line {^v\S+_vdd\s+\S+\s+0\s+(\S+)$} $text -> vdd]} {
            error "the circuit of $cell has no supply"
        }
        lappend circuits [list gmin $gmin models $models section $section temp $temp vdd $vdd]
    }
    if {[llength [lsort -unique $circuits]] != 1} {
        error "the circuits differ: $circuits"
    }
    return [concat $result [lindex $circuits 0]]
}

# Give the energy of one arc at one grid point of the tables
proc energy {tables cell pin edge t l} {
    set found {}
    foreach arc [dict get $tables $cell arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc edge] eq $edge} {
            lappend found [lindex [dict get $arc energy] [expr {$t - 1}] [expr {$l - 1}]]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] arcs of $cell with $pin $edge"
    }
    return [lindex $found 0]
}

# Give the runs of the deck without one
proc without {id} {
    set runs {}
    foreach run [dict get $::deck runs] {
        if {[dict get $run id] ne $id} {
            lappend runs $run
        }
    }
    return $runs
}

# Give the rows of a table that carry a code 10 * t + l at each grid point, scaled
proc coded {scale} {
    set rows {}
    for {set t 1} {$t <= [llength $::cells::transitions]} {incr t} {
        set row {}
        for {set l 1} {$l <= [llength $::cells::loads]} {incr l} {
            lappend row [expr {(10 * $t + $l) * $scale}]
        }
        lappend rows $row
    }
    return $rows
}

# Tell whether two tables agree entry by entry
proc same {rows expected} {
    foreach row $rows other $expected {
        foreach value $row reference $other {
            if {$value eq "" || $reference eq "" || abs($value - $reference) > 1e-9} {
                return "differ: {$rows}"
            }
        }
    }
    return same
}

# Tell whether a Liberty figure agrees with the second simulation
proc agrees {value reference} {
    return [expr {abs($value - $reference) <= abs($reference) * 0.05}]
}

puts "preparing the extracted netlists"
file mkdir [file join $scratch extracted]
foreach cell {lbd_fbuf_1 lbd_buf_1 lbd_and2_1 lbd_black_1} {
    ::test::equal "extracted netlist of $cell" {snapshot $cell} ok
}
set ::char::extracted [file join $scratch extracted]
set ::liberty::lef_folder [file join $root build lef]

# Start the second simulation, which runs while the characteriser does
set reference [file join $scratch reference]
file mkdir $reference
file copy [file join $cases reference.sp] $reference
foreach cell $cells {
    catch {file copy [file join $scratch extracted $cell.spice] $reference}
}
if {[catch {open "|[list ngspice -b [file join $reference reference.sp]] 2>@1" r} hand]} {
    set hand_error "cannot start the second simulation: $hand"
    set hand ""
}

puts "characterising both cells at $typical"
set output [file join $scratch $typical.lib]
set run [file join $scratch $typical]
::test::equal "characteriser writes the Liberty" {
    ::char::main [list $typical $output $run {*}$cells]
    file isfile $output
} 1
if {![file isfile $output]} {
    puts "  the remaining cases read this run"
    ::test::finish char
}
set corner [::char::corner $typical]
set deck [::char::deck $corner $cells]
set log [slurp [file join $run char.log]]
set values [::char::results $log [dict get $deck expected]]
catch {exec ngspice -b [file join $cases failed.sp] 2>@1} failed
set last [llength $::cells::transitions]

# Start the setup and hold deck at the limits of this Liberty, which runs while the cases below do
puts "starting the setup and hold deck at the limits of this Liberty"
set checks {
    fbuf_setup lbd_fbuf_1 setup setup_rising fall_constraint
    fbuf_hold lbd_fbuf_1 hold hold_falling rise_constraint
    buf_setup lbd_buf_1 setup setup_rising fall_constraint
    buf_hold lbd_buf_1 hold hold_rising rise_constraint
}
set limits {}
set check_hand ""
set check_folder [file join $scratch constraints]
if {[catch {
    set parameters {}
    foreach {key cell check type kind} $checks {
        dict set limits $key [entry [table $output $cell A CLK $type $kind] 0.1 0.1]
        lappend parameters "$key=[dict get $limits $key]n"
    }
    file mkdir $check_folder
    file copy [file join $cases constraints.sp] $check_folder
    foreach cell $cells {
        file copy [file join $scratch extracted $cell.spice] $check_folder
    }
    set handle [open [file join $check_folder limits.sp] w]
    puts $handle ".param [join $parameters]"
    close $handle
    set check_hand [open "|[list ngspice -b [file join $check_folder constraints.sp]] 2>@1" r]
} message]} {
    set check_error "cannot start the setup and hold deck: $message"
}

# Start the comparison of the characteriser's settings with today's settings of
# the project, which ran before the session was split into one circuit a cell:
# gear at trtol 0.15 with steps of at most 20 ps, no device bypass, setup and
# hold runs at trtol 0.15 with steps of at most 20 ps, and leakage read 200 ns
# into the run. Both run every arc, capacitance and leakage run of the four
# cells at 1 ns and 0.5 fF, the grid point where looser settings moved the
# slews most, and each kind of setup and hold at 0.1 ns.
puts "starting the comparison of the settings with today's"
set compared_cells {lbd_fbuf_1 lbd_buf_1 lbd_and2_1 lbd_black_1}
set product_settings [list options $::char::options arc_step $::char::arc_step \
    search_options $::char::search_options search_step $::char::search_step settle_leakage $::char::settle_leakage]
set today_settings {options {method=gear reltol=1e-4 trtol=0.15} arc_step 20e-12
    search_options {reltol=1e-3 trtol=0.15} search_step 20e-12 settle_leakage 200e-9}

# Write one deck of the comparison and start it, giving its deck and its pipe
proc comparison {name settings} {
    set saved_cells $::cells::cells
    set saved_grid [list $::cells::transitions $::cells::loads $::cells::related_transitions $::cells::constrained_transitions]
    set saved_settings {}
    dict for {key value} $settings {
        dict set saved_settings $key [set ::char::$key]
        set ::char::$key $value
    }
    set ::cells::transitions {1.0}
    set ::cells::loads {0.0005}
    set ::cells::related_transitions {0.1}
    set ::cells::constrained_transitions {0.1}
    foreach cell {lbd_and2_1 lbd_black_1} {
        dict set ::cells::cells $cell constraints {}
    }
    set status [catch {
        set folder [file join $::scratch compare_$name]
        set deck [::char::deck $::corner $::compared_cells $folder]
        set path [::char::write $folder $deck]
        set pipe [open "|[list ngspice -b $path] 2>@1" r]
        dict create deck $deck pipe $pipe
    } result]
    set ::cells::cells $saved_cells
    lassign $saved_grid ::cells::transitions ::cells::loads ::cells::related_transitions ::cells::constrained_transitions
    dict for {key value} $saved_settings {
        set ::char::$key $value
    }
    return -code $status $result
}
set compare {}
foreach {name settings} [list today $today_settings product $product_settings] {
    if {[catch {dict set compare $name [comparison $name $settings]} message]} {
        set compare_error "cannot start the comparison at $name settings: $message"
    }
}

puts "missing and failed measurements"
::test::fails "missing delay" {::char::results [edited $log d_lbd_fbuf_1_clk_rise_3_3] [dict get $deck expected]} \
    "measurement failed: delay of lbd_fbuf_1 arc clk_rise at [point 3 3]"
::test::fails "missing slew" {::char::results [edited $log s_lbd_buf_1_a_fall_${last}_1] [dict get $deck expected]} \
    "measurement failed: slew of lbd_buf_1 arc a_fall at [point $last 1]"
::test::fails "missing energy" {::char::results [edited $log q_lbd_fbuf_1_a_rise_1_5] [dict get $deck expected]} \
    "measurement failed: energy of lbd_fbuf_1 arc a_rise at [point 1 5]"
::test::fails "missing capacitance" {::char::results [edited $log c_lbd_fbuf_1_cap3] [dict get $deck expected]} \
    "measurement failed: capacitance run 3 of lbd_fbuf_1"
::test::fails "missing leakage" {::char::results [edited $log l_lbd_buf_1_leak2] [dict get $deck expected]} \
    "measurement failed: leakage run 2 of lbd_buf_1"
::test::fails "missing constraint" {::char::results [edited $log k_lbd_buf_1_hold_1_1] [dict get $deck expected]} \
    "measurement failed: constraint of lbd_buf_1 hold at related transition 0.1 ns, constrained transition 0.1 ns"
::test::fails "value missing from the tables" {tables [dict remove $values d_lbd_buf_1_a_fall_2_4]} \
    "measurement failed: delay of lbd_buf_1 arc a_fall at [point 2 4]"
::test::equal "ngspice reports the delay as failed" {regexp {d_lbd_fbuf_1_clk_rise_3_3 [^\n]* failed!} $failed} 1
::test::fails "delay that ngspice failed" {::char::results $failed {s_lbd_fbuf_1_clk_rise_3_3 d_lbd_fbuf_1_clk_rise_3_3}} \
    "measurement failed: delay of lbd_fbuf_1 arc clk_rise at [point 3 3]"
::test::fails "leakage that ngspice failed" {::char::results $failed {s_lbd_fbuf_1_clk_rise_3_3 l_lbd_fbuf_1_leak4}} \
    "measurement failed: leakage run 4 of lbd_fbuf_1"
::test::equal "integral past the end of the run is printed as zero" {
    expr {[dict get [::char::results $failed {c_lbd_buf_1_cap2}] c_lbd_buf_1_cap2] == 0}
} 1
::test::fails "capacitance of that zero" {
    tables [measured c_lbd_buf_1_cap2 [dict get [::char::results $failed {c_lbd_buf_1_cap2}] c_lbd_buf_1_cap2]]
} "measurement out of range: capacitance of lbd_buf_1 pin CLK is * pF"
::test::fails "energy of that zero" {
    tables [measured q_lbd_buf_1_a_rise_3_3 [dict get [::char::results $failed {q_lbd_buf_1_a_rise_3_3}] q_lbd_buf_1_a_rise_3_3]]
} "measurement out of range: energy of lbd_buf_1 arc a_rise at [point 3 3] gives a supply charge of * C"

puts "garbled measurement lines"
::test::fails "letter in the number" {::char::results [edited $log d_lbd_fbuf_1_clk_rise_3_3 1.1o7e-10] [dict get $deck expected]} \
    "garbled measurement line: d_lbd_fbuf_1_clk_rise_3_3 = 1.1o7e-10"
::test::fails "unit after the number" {::char::results [edited $log s_lbd_buf_1_a_rise_2_2 4.4e-11s] [dict get $deck expected]} \
    "garbled measurement line: s_lbd_buf_1_a_rise_2_2 = 4.4e-11s"
::test::fails "word for a number" {::char::results [edited $log c_lbd_buf_1_cap1 failed] [dict get $deck expected]} \
    "garbled measurement line: c_lbd_buf_1_cap1 = failed"
::test::fails "no value" {::char::results [regsub -line {^(l_lbd_fbuf_1_leak1\s*=).*$} $log {\1}] [dict get $deck expected]} \
    "measurement failed: leakage run 1 of lbd_fbuf_1"
::test::fails "printed twice" {::char::results "$log\nd_lbd_buf_1_a_rise_1_1 = 5e-11\n" [dict get $deck expected]} \
    "measurement d_lbd_buf_1_a_rise_1_1 printed twice"
foreach value {nan inf -inf 0x1f} {
    ::test::fails "$value for a number" {::char::results [edited $log d_lbd_fbuf_1_clk_rise_3_3 $value] [dict get $deck expected]} \
        "garbled measurement line: d_lbd_fbuf_1_clk_rise_3_3 = $value"
}
::test::fails "infinite delay handed to the tables" {tables [measured d_lbd_fbuf_1_clk_rise_3_3 inf]} \
    "garbled measurement: delay of lbd_fbuf_1 arc clk_rise at transition 0.1 ns, load 0.005 pF is {inf}"

puts "tables in index order"
# Give every delay, slew and energy a code of its grid point, so a swapped index shows
# Zero every leakage, so that each energy carries its code alone.
set coded ""
foreach name [dict get $deck expected] {
    set value [dict get $values $name]
    if {[regexp {^([dsq])_.*_([0-9]+)_([0-9]+)$} $name -> kind t l]} {
        set value [expr {(10 * $t + $l) * [dict get {d 1e-12 s 1e-13 q -1e-15} $kind]}]
    } elseif {[string match {[lu]_*} $name]} {
        set value 0
    }
    append coded "$name = $value\n"
}
set forward [liberty $coded forward]
set lines [split $coded "\n"]
::test::equal "reversed lines write the same Liberty" {liberty [join [lreverse $lines] "\n"] reversed} $forward
::test::equal "sorted lines write the same Liberty" {liberty [join [lsort $lines] "\n"] sorted} $forward
::test::equal "rows over transition, columns over load" {
    same [dict get [table [file join $scratch reversed.lib] lbd_fbuf_1 X CLK rising_edge cell_rise] values] [coded 0.001]
} same
::test::equal "fall delays in index order" {
    same [dict get [table [file join $scratch sorted.lib] lbd_buf_1 X A combinational cell_fall] values] [coded 0.001]
} same
::test::equal "slews in index order" {
    same [dict get [table [file join $scratch reversed.lib] lbd_buf_1 X A combinational fall_transition] values] [coded 0.0001]
} same
::test::equal "fall energies in index order" {
    same [dict get [table [file join $scratch reversed.lib] lbd_buf_1 X A power fall_power] values] [coded 1.8e-3]
} same
::test::equal "reversed log of the run writes its Liberty" {liberty [join [lreverse [split $log "\n"]] "\n"] run_reversed} [slurp $output]

# Take the greater of two states whichever comes first
set low_state [dict get $values c_lbd_fbuf_1_cap1]
set high_state [dict get $values c_lbd_fbuf_1_cap3]
foreach {label one other} [list "in run order" $low_state $high_state "swapped" $high_state $low_state] {
    ::test::equal "CLK rise capacitance, $label" {
        set tables [::liberty::tables $corner [dict get $deck runs] [measured c_lbd_fbuf_1_cap1 $one c_lbd_fbuf_1_cap3 $other]]
        format %.6f [lindex [::liberty::capacitance $tables lbd_fbuf_1 CLK] 1]
    } [format %.6f [expr {-min($low_state, $high_state) / 1.8 * 1e12}]]
}

puts "simulator settings of every corner"
set expected_settings [list threads {{set num_threads=1}} elsewhere {} gmin 1e-15 \
    models $::env(PDK_ROOT)/sky130A/libs.tech/combined]
::test::equal "deck of the run" {
    settings [dict create text [slurp [file join $run char.sp]] \
        circuits [dict create lbd_fbuf_1 [slurp [file join $run lbd_fbuf_1.cir]] lbd_buf_1 [slurp [file join $run lbd_buf_1.cir]]]]
} [concat $expected_settings section tt temp 25 vdd 1.8]
foreach {name section temp vdd} {
    tt_025C_1v80 tt 25 1.8
    ss_100C_1v60 ss 100 1.6
    ff_n40C_1v95 ff -40 1.95
    sf_025C_1v80 sf 25 1.8
    fs_025C_1v80 fs 25 1.8
} {
    ::test::equal "deck at $name" {settings [::char::deck [::char::corner $name] $cells $scratch]} \
        [concat $expected_settings section $section temp $temp vdd $vdd]
}
::test::fails "unknown process" {::char::corner nokit_025C_1v80} "corner nokit_025C_1v80 is not of the form *"
::test::fails "no voltage" {::char::corner tt_025C} "corner tt_025C is not of the form *"
::test::fails "no temperature unit" {::char::corner tt_025_1v80} "corner tt_025_1v80 is not of the form *"
::test::equal "command line stops on an unknown process" {
    command nokit_025C_1v80 [file join $scratch nokit.lib] [file join $scratch nokit] lbd_fbuf_1
} {1 {char: corner nokit_025C_1v80 is not of the form PROCESS_TEMPC_VvHH (tt_025C_1v80)}}
::test::fails "one digit of hundredths" {::char::corner tt_025C_1v8} "corner tt_025C_1v8 is not of the form *"
::test::fails "three digits of hundredths" {::char::corner tt_025C_1v800} "corner tt_025C_1v800 is not of the form *"
::test::equal "two digits of hundredths" {dict get [::char::corner ss_100C_1v60] vdd} 1.6

puts "cells, netlists and the simulator"
::test::fails "unknown cell" {::char::deck $corner {lbd_nosuch_1}} "no cell named lbd_nosuch_1 in char/cells.tcl"
::test::equal "command line stops on an unknown cell" {
    command $typical [file join $scratch nosuch.lib] [file join $scratch nosuch] lbd_nosuch_1
} {1 {char: no cell named lbd_nosuch_1 in char/cells.tcl}}
set empty [file join $scratch empty]
file mkdir $empty
set ::char::extracted $empty
::test::fails "missing extracted netlist" {::char::deck $corner $cells} \
    "missing extracted netlist [file join $empty lbd_fbuf_1.spice] (run signoff extract)"
file copy [file join $scratch extracted lbd_buf_1.spice] [file join $empty lbd_fbuf_1.spice]
::test::fails "netlist of another cell" {::char::deck $corner {lbd_fbuf_1}} \
    "[file join $empty lbd_fbuf_1.spice] has no .subckt lbd_fbuf_1"
set ::char::extracted [file join $scratch extracted]
set ::liberty::lef_folder $empty
::test::fails "missing LEF" {liberty $log nolef} "missing LEF [file join $empty lbd_fbuf_1.lef]"
set ::liberty::lef_folder [file join $root build lef]

# Point the driver at simulators that are missing, crash or print nothing
set absent [file join $scratch absent]
foreach {label program pattern} [list \
    "ngspice missing" [file join $scratch nosuch ngspice] "ngspice not found ([file join $scratch nosuch ngspice])" \
    "ngspice crashes" [auto_execok false] "ngspice failed on [file join $absent char.sp]*" \
    "ngspice prints nothing" [auto_execok true] "measurement failed: delay of lbd_fbuf_1 arc clk_rise at [point 1 1]"] {
    set ::char::ngspice $program
    ::test::fails $label {::char::main [list $typical [file join $absent out.lib] $absent {*}$cells]} $pattern
}
set ::char::ngspice ngspice
::test::equal "no Liberty after a failed run" {file exists [file join $absent out.lib]} 0

puts "cells with several inputs and outputs"
# Name measurements of arcs and checks whose names hold underscores
::test::equal "delay of a black cell arc" {::char::describe d_lbd_black_1_g_clk_rise_3_3} \
    "delay of lbd_black_1 arc g_clk_rise at [point 3 3]"
::test::equal "energy of an AND2 arc" {::char::describe q_lbd_and2_1_b_rise_1_5} \
    "energy of lbd_and2_1 arc b_rise at [point 1 5]"
::test::equal "constraint of a black cell pin" {::char::describe k_lbd_black_1_ph_setup_1_1} \
    "constraint of lbd_black_1 ph_setup at related transition 0.1 ns, constrained transition 0.1 ns"
::test::equal "early end of an AND2 hold" {::char::describe f_lbd_and2_1_a_hold_1_1} \
    "output at the early end of the search of lbd_and2_1 a_hold at related transition 0.1 ns, constrained transition 0.1 ns"
::test::equal "leakage run of the black cell" {::char::describe l_lbd_black_1_leak17} "leakage run 17 of lbd_black_1"
::test::equal "measurement of an unknown cell" {::char::describe d_lbd_nosuch_1_x_rise_1_1} "delay d_lbd_nosuch_1_x_rise_1_1"

# Name a state alike whatever order the entry gives its pins in
::test::equal "levels in the cell's order" {::char::levels lbd_and2_1 {B 1 A 1 CLK 0}} \
    {SLEEP 0 SLEEP_B 1 CLK 0 A 1 B 1}
::test::equal "same condition from either order" {
    list [::liberty::when [::char::levels lbd_black_1 {PL 1 GL 0 PH 1 GH 0 CLK 1}]] \
        [::liberty::when [::char::levels lbd_black_1 {CLK 1 GH 0 PH 1 GL 0 PL 1}]]
} {CLK&!GH&PH&!GL&PL CLK&!GH&PH&!GL&PL}
::test::fails "state one pin short" {::char::levels lbd_black_1 {CLK 1 GH 0 PH 1 GL 0}} \
    "lbd_black_1: no start level for PL"

# Watch every output of a cell in its setup and hold runs
::test::equal "checks of the black cell watch G and P" {
    lsort -unique [lmap run [::char::runs lbd_black_1] {
        expr {[dict get $run kind] eq "constraint" ? [dict get $run outputs] : [continue]}
    }]
} {{G P}}
::test::equal "checks of the AND2 watch X" {
    lsort -unique [lmap run [::char::runs lbd_and2_1] {
        expr {[dict get $run kind] eq "constraint" ? [dict get $run outputs] : [continue]}
    }]
} X
::test::fails "slot without outputs" {::char::worst s1 {} 0 1e-9} "slot s1 has no output to watch"

# Leave out the load of every output that a run raises, from the cell's functions
::test::equal "function of the black cell's G" {
    list [::liberty::logic "((GH|(PH&GL))&CLK)" {CLK 1 GH 0 PH 1 GL 1}] \
        [::liberty::logic "((GH|(PH&GL))&CLK)" {CLK 1 GH 0 PH 0 GL 1}]
} {1 0}
::test::equal "negation" {::liberty::logic "!A&B" {A 0 B 1}} 1
::test::fails "function naming a pin with no level" {::liberty::logic "(A&C)" {A 1 B 1}} \
    "function (A&C) names C, which has no level"
::test::fails "function with another operator" {::liberty::logic "(A^B)" {A 1 B 1}} \
    "function (A^B) holds an operator other than & | !"
::test::fails "unbalanced function" {::liberty::logic "((A&B)" {A 1 B 1}} "garbled function ((A&B)"
set black_arcs {}
foreach run [::char::runs lbd_black_1] {
    if {[dict get $run kind] eq "arc"} {
        dict set black_arcs [dict get $run arc] $run
    }
}
::test::equal "CLK rise of G raises both outputs" {::liberty::rising [dict get $black_arcs g_clk_rise]} {G P}
::test::equal "GL rise raises G alone" {::liberty::rising [dict get $black_arcs g_gl_rise]} G
::test::equal "PL rise raises P alone" {::liberty::rising [dict get $black_arcs p_pl_rise]} P
::test::equal "CLK fall raises none" {::liberty::rising [dict get $black_arcs g_clk_fall]} {}
::test::fails "arc whose output stays low" {
    ::liberty::rising [dict replace [dict get $black_arcs g_gl_rise] levels \
        [::char::levels lbd_black_1 {CLK 0 GH 0 PH 0 GL 0 PL 0}]]
} "arc g_gl_rise of lbd_black_1 does not rise G by its function ((GH|(PH&GL))&CLK)"
::test::fails "arc whose output moves the other way" {
    ::liberty::rising [dict replace [dict get $black_arcs g_clk_fall] edge rise]
} "arc g_clk_fall of lbd_black_1 does not rise G by its function*"

# Refuse an entry that names a pin or output the cell lacks
set saved $::cells::cells
foreach {label arcs constraints pattern} {
    "arc to an unknown output"
        {{a_rise Y A rise combinational_rise {CLK 0 A 0 B 1} {CLK rise} {}}} {}
        "lbd_entry_1: arc a_rise drives Y, which is not an output"
    "arc from an unknown input"
        {{c_rise X C rise combinational_rise {CLK 0 A 0 B 1} {CLK rise} {}}} {}
        "lbd_entry_1: arc c_rise starts at C, which is not an input"
    "arc with an unknown edge"
        {{a_rise X A up combinational_rise {CLK 0 A 0 B 1} {CLK rise} {}}} {}
        "lbd_entry_1: arc a_rise has an edge {up}, not rise or fall"
    "arc given twice"
        {{a_rise X A rise combinational_rise {CLK 0 A 0 B 1} {CLK rise} {}}
         {a_rise X A rise combinational_rise {CLK 0 A 0 B 1} {CLK rise} {}}} {}
        "lbd_entry_1: arc a_rise is given twice"
    "check named as an arc"
        {{a_rise X A rise combinational_rise {CLK 0 A 0 B 1} {CLK rise} {}}}
        {{a_rise A fall CLK rise setup_rising {CLK 0 A 1 B 1} {} after}}
        "lbd_entry_1: constraint a_rise is named as another arc or check"
    "arc with seven fields"
        {{a_rise X A rise combinational_rise {CLK 0 A 0 B 1} {CLK rise}}} {}
        "lbd_entry_1: arc * does not have eight or nine fields"
} {
    ::cells::cell lbd_entry_1 inputs {CLK A B SLEEP SLEEP_B} clock CLK outputs {X} \
        function {X "(A&B&CLK)"} arcs $arcs capacitances {} leakage {} constraints $constraints
    ::test::fails $label {::char::runs lbd_entry_1} $pattern
}
set ::cells::cells $saved

# Refuse a start that the operating point may settle either way
::test::fails "CLK fall of G with P's node left precharged" {
    ::cells::cell lbd_entry_1 inputs {CLK GH PH GL PL SLEEP SLEEP_B} clock CLK outputs {G P} \
        function {G "((GH|(PH&GL))&CLK)" P "(PH&PL&CLK)"} \
        arcs {{g_clk_fall G CLK fall falling_edge {CLK 1 GH 1 PH 1 GL 1 PL 0} {} {}}} \
        capacitances {} leakage {} constraints {}
    ::char::runs lbd_entry_1
} "lbd_entry_1: arc g_clk_fall starts with CLK high and P low, which the operating point may settle either way"
::test::fails "leakage with CLK high and the output low" {
    ::cells::cell lbd_entry_1 inputs {CLK A B SLEEP SLEEP_B} clock CLK outputs {X} \
        function {X "(A&B&CLK)"} arcs {{a_rise X A rise combinational_rise {CLK 0 A 0 B 1} {CLK rise} {}}} \
        capacitances {} leakage {{{CLK 1 A 0 B 1} {}}} constraints {}
    ::char::runs lbd_entry_1
} "lbd_entry_1: leakage run 1 starts with CLK high and X low, which the operating point may settle either way"
::test::equal "the same state reached through a precharge" {
    ::cells::cell lbd_entry_1 inputs {CLK A B SLEEP SLEEP_B} clock CLK outputs {X} \
        function {X "(A&B&CLK)"} arcs {{a_rise X A rise combinational_rise {CLK 0 A 0 B 1} {CLK rise} {}}} \
        capacitances {} leakage {{{CLK 0 A 0 B 1} {CLK rise}}} constraints {}
    llength [::char::runs lbd_entry_1]
} 2
set ::cells::cells $saved

# Give the CLK falls of the black cell time to evaluate before the measured edge
::test::equal "lead of a CLK fall after an evaluation" {::char::lead [dict get $black_arcs g_clk_fall]} $::char::evaluate_lead
::test::equal "no lead where the earlier edges raise nothing" {::char::lead [dict get $black_arcs g_gl_rise]} 0
::test::equal "no lead for a CLK fall from the operating point" {
    ::char::lead [lindex [lmap run [::char::runs lbd_fbuf_1] {
        expr {[dict get $run kind] eq "arc" && [dict get $run arc] eq "clk_fall" ? $run : [continue]}
    }] 0]
} 0
::test::equal "a lead moves the edge and the end alike" {
    set plain [::char::timing 1e-10]
    set late [::char::timing 1e-10 1.5e-9]
    format "%.4g %.4g" [expr {[dict get $late edge] - [dict get $plain edge]}] \
        [expr {([dict get $late stop] - [dict get $late edge]) - ([dict get $plain stop] - [dict get $plain edge])}]
} "1.5e-09 0"

# Take the higher output, with either output the higher one
set worst_folder [file join $scratch worst]
file mkdir $worst_folder
proc highest {g p} {
    set lines [list "Highest of two outputs" \
        "vg s1_g 0 pwl(0 0 1n $g 2n 0)" "vp s1_p 0 pwl(0 0 1n $p 2n 0)" \
        ".option gmin=1e-15" ".control" "set num_threads=1" "tran 10p 3n"]
    lappend lines {*}[::char::worst s1 {G P} 0 3e-9] "echo worst = \$&worst_s1" "quit" ".endc" ".end"
    set deck [file join $::worst_folder highest.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set text [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^worst = (\S+)$} $text -> value]} {
        error "no worst level printed"
    }
    return [format %.3f $value]
}
::test::equal "G higher" {highest 0.9 0.2} 0.900
::test::equal "P higher" {highest 0.2 0.9} 0.900
::test::equal "P just above G" {highest 0.5 0.501} 0.501

puts "limits of the tables"
# Reach just past half the full ramp, which is the transition over 0.6, at the first and last transition
foreach {label t cell arc} [list "fast" 1 lbd_fbuf_1 clk_rise "slow" $last lbd_buf_1 a_fall] {
    set half [expr {[lindex $::cells::transitions [expr {$t - 1}]] / 0.6 / 2 * 1e-9}]
    set name d_${cell}_${arc}_${t}_5
    set above [format %.6g [expr {-$half * 0.999}]]
    set below [format %.6g [expr {-$half * 1.001}]]
    ::test::equal "$label delay just above the negative limit" {tables [measured $name $above]} ok
    ::test::fails "$label delay just below the negative limit" {tables [measured $name $below]} \
        "measurement out of range: delay of $cell arc $arc at [point $t 5] gives delay $below s and slew * s"
}
::test::fails "slew of zero" {tables [measured s_lbd_buf_1_a_rise_3_3 0]} \
    "measurement out of range: delay of lbd_buf_1 arc a_rise at [point 3 3] gives delay * s and slew 0 s"
::test::equal "slew just above zero" {tables [measured s_lbd_buf_1_a_rise_3_3 1e-15]} ok
::test::fails "rise capacitance of zero" {tables [measured c_lbd_fbuf_1_cap1 0]} \
    "measurement out of range: capacitance of lbd_fbuf_1 pin CLK is * pF"
::test::equal "rise capacitance just above zero" {tables [measured c_lbd_fbuf_1_cap1 -1e-21]} ok
::test::fails "fall capacitance of zero" {tables [measured c_lbd_fbuf_1_cap2 0]} \
    "measurement out of range: capacitance of lbd_fbuf_1 pin CLK is * pF"
::test::equal "fall capacitance just above zero" {tables [measured c_lbd_fbuf_1_cap2 1e-21]} ok
::test::fails "fall capacitance of the wrong sign" {tables [measured c_lbd_fbuf_1_cap2 -1e-21]} \
    "measurement out of range: capacitance of lbd_fbuf_1 pin CLK is * pF"

::test::fails "supply charge of zero" {tables [measured q_lbd_buf_1_a_fall_2_4 0]} \
    "measurement out of range: energy of lbd_buf_1 arc a_fall at [point 2 4] gives a supply charge of 0 C"
::test::fails "supply charge of the wrong sign" {tables [measured q_lbd_buf_1_a_fall_2_4 1e-21]} \
    "measurement out of range: energy of lbd_buf_1 arc a_fall at [point 2 4] gives a supply charge of 1e-21 C"
::test::equal "supply charge just inside zero" {tables [measured q_lbd_buf_1_a_fall_2_4 -1e-21]} ok
# Let only a CLK rise hand charge back to the supply, as a wide precharge device does at a small load
::test::equal "CLK rise handing charge back" {tables [measured q_lbd_fbuf_1_clk_rise_1_1 1e-21]} ok
::test::fails "CLK rise of no charge" {tables [measured q_lbd_fbuf_1_clk_rise_1_1 0]} \
    "measurement out of range: energy of lbd_fbuf_1 arc clk_rise at [point 1 1] gives a supply charge of 0 C"
::test::fails "CLK fall handing charge back" {tables [measured q_lbd_fbuf_1_clk_fall_1_1 1e-21]} \
    "measurement out of range: energy of lbd_fbuf_1 arc clk_fall at [point 1 1] gives a supply charge of 1e-21 C"
::test::fails "data rise handing charge back" {tables [measured q_lbd_fbuf_1_a_rise_1_1 1e-21]} \
    "measurement out of range: energy of lbd_fbuf_1 arc a_rise at [point 1 1] gives a supply charge of 1e-21 C"

# Bracket the search at 10% of VDD, 0.18 V: the early end must fail and the late end pass
::test::equal "early end just above the fail level" {tables [measured f_lbd_fbuf_1_setup_1_1 0.1801]} ok
::test::fails "early end just below the fail level" {tables [measured f_lbd_fbuf_1_setup_1_1 0.1799]} \
    "not bracketed: constraint of lbd_fbuf_1 setup at related transition 0.1 ns, constrained transition 0.1 ns: the output peaks at 0.1799 V at the early end*"
::test::equal "late end just below the fail level" {tables [measured p_lbd_buf_1_hold_1_1 0.1799]} ok
::test::fails "late end just above the fail level" {tables [measured p_lbd_buf_1_hold_1_1 0.1801]} \
    "not bracketed: constraint of lbd_buf_1 hold at * and 0.1801 V at the late end*"

puts "energy less the leakage of the state each arc ends in"
# Draw 1 uA more in one state, which must take 1 uA over the 5.16667 ns from the edge to the
# end of the run, times VDD, off each arc that ends in that state and off no other
set drop [expr {1e-6 * 1.8 * (0.1 / 0.6 + 5) * 1e-9 * 1e12}]
set base [::liberty::tables $corner [dict get $deck runs] $values]
foreach {leak state rise fall} {leak3 CLK&A 1 0 leak1 !CLK&!A 0 1 leak2 CLK&!A 0 0} {
    set name l_lbd_buf_1_$leak
    set earlier u_lbd_buf_1_$leak
    set raised [::liberty::tables $corner [dict get $deck runs] [measured $name [expr {[dict get $values $name] - 1e-6}] \
        $earlier [expr {[dict get $values $earlier] - 1e-6}]]]
    foreach {edge ends} [list rise $rise fall $fall] {
        set label [expr {$ends ? "less" : "unchanged by"}]
        ::test::equal "A $edge energy $label 1 uA more in $state" {
            format %.9f [expr {[energy $base lbd_buf_1 A $edge 3 3] - [energy $raised lbd_buf_1 A $edge 3 3]}]
        } [format %.9f [expr {$ends * $drop}]]
    }
}
::test::fails "no leakage run in the state an arc ends in" {::liberty::tables $corner [without lbd_buf_1_leak3] $values} \
    "no leakage run of lbd_buf_1 in the state CLK&A that arc a_rise ends in"

puts "second simulation at 0.1 ns and 0.005 pF"
set hand_text ""
if {$hand ne ""} {
    set hand_text [read $hand]
    if {[catch {close $hand} message]} {
        set hand_error "the second simulation failed: $message"
    }
}
set names {fbuf_clk_rise_delay fbuf_clk_rise_slew buf_a_fall_delay buf_a_fall_slew buf_a_rise_charge buf_high_leakage
    buf_clk_before_delay buf_clk_before_slew buf_clk_before_charge buf_clk_with_delay buf_clk_with_slew buf_clk_with_charge
    buf_low_leakage}
::test::equal "second simulation ran" {
    if {[info exists hand_error]} {
        error $hand_error
    }
    set hand_figures [figures $hand_text $names]
    lindex ok
} ok

# Convert the figures to ns and pJ
# The energy of the A rise is the supply's from the A edge to the end of the run, less the
# leakage of lbd_buf_1 with CLK and A high over that time and less the C V^2 of the load.
# The CLK fall of lbd_buf_1 is that of the state with the later delay, A fallen before
# CLK or falling with it, and its energy is the supply's less the leakage with CLK and A low.
set simulated {}
if {[info exists hand_figures]} {
    dict with hand_figures {
        set window [expr {6.16667e-9 - 1e-9}]
        set energy [expr {(-($buf_a_rise_charge - $buf_high_leakage * $window) * 1.8 - 5e-15 * 1.8 * 1.8) * 1e12}]
        set state [expr {$buf_clk_with_delay > $buf_clk_before_delay ? "with" : "before"}]
        set clk_delay [set buf_clk_${state}_delay]
        set clk_slew [set buf_clk_${state}_slew]
        set clk_energy [expr {-([set buf_clk_${state}_charge] - $buf_low_leakage * $window) * 1.8 * 1e12}]
        puts [format "  CLK fall of lbd_buf_1: %.2f ps with A fallen before, %.2f ps with A falling with it; %s is later" \
            [expr {$buf_clk_before_delay * 1e12}] [expr {$buf_clk_with_delay * 1e12}] \
            [dict get {with "A falling with it" before "A fallen before"} $state]]
        set simulated [list \
            fbuf_delay [expr {$fbuf_clk_rise_delay * 1e9}] fbuf_slew [expr {$fbuf_clk_rise_slew * 1e9}] \
            buf_delay [expr {$buf_a_fall_delay * 1e9}] buf_slew [expr {$buf_a_fall_slew * 1e9}] \
            buf_energy $energy buf_clk_delay [expr {$clk_delay * 1e9}] buf_clk_slew [expr {$clk_slew * 1e9}] \
            buf_clk_energy $clk_energy]
    }
}

# Compare each with the Liberty of the run, and with the table of the other edge. The CLK
# fall of lbd_buf_1 is held against the A fall's delay and energy, which a timing tool took
# before the cell had the arc, and against the A rise's slew, because the slews of the two
# falls come from the same output stage and lie within 5% of each other.
foreach {key cell related type kind other_related other_type other_kind label} {
    fbuf_delay lbd_fbuf_1 CLK rising_edge cell_rise CLK falling_edge cell_fall "lbd_fbuf_1 CLK rise delay"
    fbuf_slew lbd_fbuf_1 CLK rising_edge rise_transition CLK falling_edge fall_transition "lbd_fbuf_1 CLK rise slew"
    buf_delay lbd_buf_1 A combinational cell_fall A combinational cell_rise "lbd_buf_1 A fall delay"
    buf_slew lbd_buf_1 A combinational fall_transition A combinational rise_transition "lbd_buf_1 A fall slew"
    buf_energy lbd_buf_1 A power rise_power A power fall_power "lbd_buf_1 A rise energy"
    buf_clk_delay lbd_buf_1 CLK falling_edge cell_fall A combinational cell_fall "lbd_buf_1 CLK fall delay"
    buf_clk_slew lbd_buf_1 CLK falling_edge fall_transition A combinational rise_transition "lbd_buf_1 CLK fall slew"
    buf_clk_energy lbd_buf_1 CLK power fall_power A power fall_power "lbd_buf_1 CLK fall energy"
} {
    if {![dict exists $simulated $key]} {
        ::test::report $label 0 "no figure from the second simulation"
        continue
    }
    set figure [dict get $simulated $key]
    if {[catch {
        set written [entry [table $output $cell X $related $type $kind] 0.1 0.005]
        set swapped [entry [table $output $cell X $other_related $other_type $other_kind] 0.1 0.005]
    } message]} {
        ::test::report $label 0 "cannot read the Liberty: $message"
        continue
    }
    puts [format "  %-26s second simulation %.6f, Liberty %.6f, other edge %.6f" $label $figure $written $swapped]
    ::test::near "$label within 5%" {set written} $figure 0.05
    ::test::equal "$label: the other edge would fail" {agrees $swapped $figure} 0
    ::test::equal "$label: twice the figure would fail" {agrees [expr {2 * $written}] $figure} 0
}

puts "settings of the characteriser against today's at 1 ns and 0.5 fF"
# Read both runs of the comparison
set compared {}
::test::equal "comparison ran" {
    if {[info exists compare_error]} {
        error $compare_error
    }
    foreach name {today product} {
        set pipe [dict get $compare $name pipe]
        set text [read $pipe]
        if {[catch {close $pipe} message]} {
            error "the comparison at $name settings failed: $message"
        }
        dict set compared $name [::char::results $text [dict get $compare $name deck expected]]
    }
    lindex ok
} ok

# Hold each figure to today's within its bound, by the kind of its name
set bounds {d {0.01 0.5e-12} s {0.02 0.5e-12} q {0.02 1e-17} c {0.01 1e-18} l {0.02 1e-14} k {0 1.5e-12}}
set worst {}
if {[dict size $compared] == 2} {
    foreach name [dict get $compare today deck expected] {
        set kind [string index $name 0]
        if {![dict exists $bounds $kind]} {
            continue
        }
        set today [dict get $compared today $name]
        set product [dict get $compared product $name]
        lassign [dict get $bounds $kind] share floor
        set allowed [expr {max(abs($today) * $share, $floor)}]
        set label "$name at 1 ns and 0.5 fF: [format %.4g $product] against [format %.4g $today]"
        ::test::equal $label {expr {abs($product - $today) <= $allowed}} 1
        set ratio [expr {abs($product - $today) / $allowed}]
        if {![dict exists $worst $kind] || $ratio > [lindex [dict get $worst $kind] 0]} {
            dict set worst $kind [list $ratio $name $product $today]
        }
    }
}
dict for {kind entry} $worst {
    lassign $entry ratio name product today
    puts [format "  worst %-12s %.2f of its bound: %s, %.4g against %.4g" [dict get {d delay s slew q charge c capacitance l leakage k constraint} $kind] $ratio $name $product $today]
}

puts "setup and hold just inside and just outside the Liberty at 0.1 ns"
set check_text ""
if {$check_hand ne ""} {
    set check_text [read $check_hand]
    if {[catch {close $check_hand} message]} {
        set check_error "the setup and hold deck failed: $message"
    }
}
set fail 0.18
::test::equal "setup and hold deck ran" {
    if {[info exists check_error]} {
        error $check_error
    }
    if {![regexp -line {^\.param .*\mmargin=([0-9.]+)p\M} [slurp [file join $cases constraints.sp]] -> margin]} {
        error "the setup and hold deck sets no margin in ps"
    }
    set names {}
    foreach {key cell check type kind} $checks {
        lappend names ${key}_inside ${key}_outside
    }
    set check_figures [figures $check_text [concat $names buf_hold_inside_end buf_hold_outside_end]]
    lindex ok
} ok

# Take the greater of the peak and the value at the end of the window, where the deck reads one
foreach {key cell check type kind} $checks {
    set label "$cell $check"
    if {![info exists check_figures]} {
        ::test::report "$label just inside" 0 "no figure from the setup and hold deck"
        ::test::report "$label just outside" 0 "no figure from the setup and hold deck"
        continue
    }
    set peaks {}
    foreach side {inside outside} {
        set peak [dict get $check_figures ${key}_$side]
        if {[dict exists $check_figures ${key}_${side}_end]} {
            set peak [expr {max($peak, [dict get $check_figures ${key}_${side}_end])}]
        }
        dict set peaks $side $peak
    }
    puts [format "  %-16s Liberty %.6f ns, X peaks at %.3g V %s ps inside and %.3g V %s ps outside" \
        $label [dict get $limits $key] [dict get $peaks inside] $margin [dict get $peaks outside] $margin]
    ::test::equal "$label passes $margin ps inside the Liberty" {expr {[dict get $peaks inside] <= $fail}} 1
    ::test::equal "$label fails $margin ps outside the Liberty" {expr {[dict get $peaks outside] > $fail}} 1
}

if {$::test::failed == 0} {
    file delete -force $scratch
} else {
    puts "scratch kept in $scratch"
}
::test::finish char
