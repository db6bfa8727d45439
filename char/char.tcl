# Domino cell characteriser

namespace eval ::char {
    variable here [file dirname [file normalize [info script]]]
    variable ngspice ngspice
    variable extracted build/extracted
    variable lef lef

    # Fixed edges before the measured one, and the settling time after it (s)
    variable prepare_at 0.1e-9
    variable prepare_transition 0.1e-9
    variable edge_at 0.6e-9
    variable settle 5e-9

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
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> process sign degrees volts hundredths]} {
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

# Time of the measured edge and the end of the run for one transition
proc ::char::timing {transition} {
    variable edge_at
    variable settle
    set ramp [ramp $transition]
    set edge [expr {$edge_at + $ramp}]
    return [dict create ramp $ramp edge $edge stop [expr {$edge + $ramp + $settle}]]
}

# Level of every input at time zero: awake, plus the start state
proc ::char::levels {cell start} {
    set inputs [dict get $::cells::cells $cell inputs]
    set levels $::cells::awake
    dict for {pin level} $start {
        if {$pin ni $inputs} {
            error "$cell has no input $pin"
        }
        if {$level ni {0 1}} {
            error "$cell: level of $pin is {$level}, not 0 or 1"
        }
        dict set levels $pin $level
    }
    foreach pin $inputs {
        if {![dict exists $levels $pin]} {
            error "$cell: no start level for $pin"
        }
    }
    return $levels
}

# Waveform of one input: a list of times and values
#   edges: {pin edge kind} with kind before, measured or with
proc ::char::waveform {pin level edges vdd transition} {
    variable prepare_at
    variable prepare_transition
    set times [timing $transition]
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

# Runs of the deck: arcs at every grid point, capacitance and leakage at the reference
proc ::char::runs {cells} {
    set runs {}
    foreach cell $cells {
        if {![dict exists $::cells::cells $cell]} {
            error "no cell named $cell in char/cells.tcl"
        }
        set entry [dict get $::cells::cells $cell]
        foreach arc [dict get $entry arcs] {
            if {[llength $arc] != 8} {
                error "$cell: arc {$arc} does not have eight fields"
            }
            lassign $arc name output pin edge type start before with
            lappend runs [dict create kind arc cell $cell id ${cell}_$name arc $name \
                output $output pin $pin edge $edge type $type \
                levels [levels $cell $start] before $before with $with]
        }
        set index 0
        foreach run [dict get $entry capacitances] {
            lassign $run pin edge start before
            lappend runs [dict create kind capacitance cell $cell id ${cell}_cap[incr index] \
                pin $pin edge $edge levels [levels $cell $start] before $before with {}]
        }
        set index 0
        foreach run [dict get $entry leakage] {
            lassign $run start before
            lappend runs [dict create kind leakage cell $cell id ${cell}_leak[incr index] \
                pin {} edge {} levels [levels $cell $start] before $before with {}]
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
        dict set result $pin [waveform $pin $level $edges $vdd $transition]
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
# cell; later runs reuse the slots for capacitance and leakage at the reference
# transition and load, so that the circuit stays as small as the arcs need.
proc ::char::plan {runs} {
    set slots {}
    set arcs {}
    set others {}
    foreach run $runs {
        set cell [dict get $run cell]
        if {[dict get $run kind] eq "arc"} {
            dict lappend arcs $cell $run
        } else {
            dict lappend others $cell $run
        }
    }
    foreach cell [dict keys $others] {
        if {![dict exists $arcs $cell]} {
            error "$cell has no arc to characterise"
        }
    }

    # Slots of each cell
    set grid {}
    set extra {}
    dict for {cell list} $arcs {
        set count [llength $list]
        for {set index 1} {$index <= $count} {incr index} {
            dict set slots ${cell}_s$index $cell
        }
        set index 0
        foreach run $list {
            lappend grid [dict replace $run slot ${cell}_s[incr index]]
        }
        set index 0
        if {[dict exists $others $cell]} {
            foreach run [dict get $others $cell] {
                set round [expr {$index / $count}]
                set slot ${cell}_s[expr {$index % $count + 1}]
                dict lappend extra $round [dict replace $run slot $slot]
                incr index
            }
        }
    }
    return [dict create slots $slots grid $grid extra $extra]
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
    set tindex 0
    foreach transition $::cells::transitions {
        incr tindex
        set lindex 0
        set times [timing [expr {$transition * 1e-9}]]
        foreach load $::cells::loads {
            incr lindex
            set point "${tindex}_$lindex"
            lappend lines "echo point $point transition $transition load $load"
            lappend lines {*}[setup [dict get $plan grid] $vdd $transition $load]
            lappend lines [transient $times]
            foreach run [dict get $plan grid] {
                foreach {line name} [measures $run $vdd $times $point] {
                    lappend lines $line
                    lappend expected $name
                }
            }
            lappend lines "destroy all"
        }
    }

    # Capacitance and leakage at the reference point
    set times [timing [expr {$reference_transition * 1e-9}]]
    dict for {round list} [dict get $plan extra] {
        lappend lines "echo round [expr {$round + 1}] of capacitance and leakage"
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
    lappend lines "quit" ".endc" ".end"
    return [dict create text [join $lines "\n"]\n expected $expected runs $runs]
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
            set name i_${id}_$point
            lappend result "meas tran $name find $supply at=$stop" $name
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
        if {![string is double -strict $value]} {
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
    set kinds {d delay s slew q energy i "end current" c capacitance l leakage}
    set kind [dict get $kinds [string index $name 0]]
    if {[regexp {^[dsqi]_(.+)_([a-z]+_[a-z]+)_([0-9]+)_([0-9]+)$} $name -> cell arc t l]} {
        set transition [lindex $::cells::transitions [expr {$t - 1}]]
        set load [lindex $::cells::loads [expr {$l - 1}]]
        return "$kind of $cell arc $arc at transition $transition ns, load $load pF"
    }
    if {[regexp {^[cl]_(.+)_(cap|leak)([0-9]+)$} $name -> cell what index]} {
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
