# Setup and hold of the gates

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
source [file join $root char char.tcl]
source [file join $here readers.tcl]
set cases [file join $here cases char]
cd $root

# Read the Liberty that make lib built, or the Liberty in the folder named on the command line
set libraries [file join build lib]
if {[llength $argv]} {
    set libraries [lindex $argv 0]
}

# Decks with their cell and the corners each runs at
set decks {
    constraints_and2.sp {lbd_and2_1 tt_025C_1v80}
    constraints_black_setup.sp {lbd_black_1 tt_025C_1v80}
    constraints_black_hold.sp {lbd_black_1 tt_025C_1v80}
    constraints_black_ph.sp {lbd_black_1 {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}}
    constraints_black_gh.sp {lbd_black_1 {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}}
}

# States besides the first one in which PH, or GH, alone decides an output of
# lbd_black_1. The characteriser takes each, and the Liberty value of the check
# must hold in each of them.
set states {
    ph_setup_g {ph_setup {GL 1 PL 0}}
    ph_setup_p {ph_setup {GL 0 PL 1}}
    ph_hold_g {ph_hold {GL 1 PL 0}}
    ph_hold_p {ph_hold {GL 0 PL 1}}
    gh_setup_gl {gh_setup {GL 1}}
    gh_setup_pl {gh_setup {PL 1}}
    gh_setup_glpl {gh_setup {GL 1 PL 1}}
    gh_setup_ph {gh_setup {PH 1}}
    gh_hold_gl {gh_hold {GL 1}}
    gh_hold_pl {gh_hold {PL 1}}
    gh_hold_glpl {gh_hold {GL 1 PL 1}}
    gh_hold_ph {gh_hold {PH 1}}
}

# States that the characteriser does not take yet
set misses {}

set cells {lbd_and2_1 lbd_black_1}
set typical tt_025C_1v80
set vdd [dict get [::char::corner $typical] vdd]
set transition 0.1
set load 5f
set margin 3
set timing [::char::constraint_timing $transition $transition]
set ngspice ngspice
set scratch [file join $root build tests constraints_[pid]]

# Give a SPICE number such as 1.2n or 5f in base units, and the parameter vdd
# of a deck as the VDD that its structure is compared at
proc number {text} {
    if {$text eq "vdd"} {
        return $::vdd
    }
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> value suffix] || ![::kit::number $value]} {
        error "not a number: {$text}"
    }
    return [expr {$value * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $suffix]}]
}

# Give the points of a waveform with its numbers in base units and its expressions as written
proc points {points} {
    return [lmap point $points {
        expr {[catch {number $point} value] ? [join $point] : [format %.6g $value]}
    }]
}

# Give times in ps to 10 fs, so that a deck's six digits compare with the characteriser's
proc picoseconds {times} {
    return [lmap time $times {format %.2f [expr {$time * 1e12}]}]
}

# Give the points of a waveform as times in ps and levels in V
proc trace {points} {
    return [lmap {time level} $points {format "%.2f ps %.3f V" [expr {[number $time] * 1e12}] [number $level]}]
}

# Give the Liberty file of a corner
proc liberty {corner} {
    return [file join $::libraries lbdomino__$corner.lib]
}

# Give the setup or hold of one check at the reference transitions, in ps
proc limit {path check} {
    set library [::kit::library $path]
    set unit [dict get $library picoseconds]
    set table [table $path [dict get $check cell] [dict get $check pin] [dict get $check related] \
        [dict get $check type] [dict get $check edge]_constraint]
    set point [expr {$::transition * 1000.0 / $unit}]
    return [expr {[entry $table $point $point] * $unit}]
}

# Name a check by its cell, pin and type, which name its Liberty table
proc label {check} {
    return "[dict get $check cell] [dict get $check pin] [dict get $check type]"
}

# Give a check with other start levels of its data pins
proc restate {check levels} {
    dict for {pin level} $levels {
        if {![dict exists $check levels $pin] || $pin eq [dict get $check pin]} {
            error "[label $check] has no other pin $pin"
        }
        dict set check levels $pin $level
    }
    return $check
}

# Give the models, temperature and vdd parameter of a corner as a deck includes them
proc corner_lines {name} {
    set corner [::char::corner $name]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return [join [list "* Models, temperature and VDD of $name" \
        ".lib $models [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[format %.6g [dict get $corner vdd]]"] "\n"]
}

# Give the names of the figures of one check and side, each output at its peak and at the end
proc names {key side outputs} {
    set names {}
    foreach output $outputs {
        foreach kind {peak end} {
            lappend names ${key}_${side}_[string tolower $output]_$kind
        }
    }
    return $names
}

# Give the highest output of one check and side, at a peak or at the end of the window
proc level {figures key side outputs} {
    set worst ""
    foreach name [names $key $side $outputs] {
        set value [dict get $figures $name]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Tell whether an output level passes a setup or hold at a VDD
proc passes {level vdd} {
    return [expr {$level <= $::char::fail_level * $vdd}]
}

# Give the state with the highest output of a check's states, and that output
proc worst {levels} {
    set found {}
    dict for {key level} $levels {
        if {$found eq "" || $level > [lindex $found 1]} {
            set found [list $key $level]
        }
    }
    if {$found eq ""} {
        error "no state to judge"
    }
    return $found
}

# Give the instances, sources, loads and measured windows of a deck
proc parse {text} {
    set deck {instances {} sources {} supply {} loads {} windows {} transient {} start {} ramp {}}
    foreach line [split $text "\n"] {
        if {[regexp {^x(\S+)\s+(.*\S)\s+(\S+)$} $line -> name nets cell]} {
            dict set deck instances $name [list $cell $nets]
        } elseif {[regexp {^v\S+\s+(\S+)\s+0\s+pwl\((.*)\)$} $line -> net points]} {
            dict set deck sources $net $points
        } elseif {[regexp {^v\S+\s+vdd\s+0\s+(\S+)$} $line -> value]} {
            dict set deck supply $value
        } elseif {[regexp {^c\S+\s+(\S+)\s+0\s+(\S+)$} $line -> net value]} {
            dict set deck loads $net $value
        } elseif {[regexp {^meas tran (\S+) max v\((\S+)\) from=(\S+) to=(\S+)$} $line -> name net from to]} {
            dict set deck windows $name [list $net [number $from] [number $to]]
        } elseif {[regexp {^meas tran (\S+) find v\((\S+)\) at=(\S+)$} $line -> name net at]} {
            dict set deck windows $name [list $net [number $at] [number $at]]
        } elseif {[regexp {^tran\s+\S+\s+(\S+)} $line -> stop]} {
            dict set deck transient [number $stop]
        } elseif {[regexp {^\.param start=(\S+) ramp=(\S+)$} $line -> start ramp]} {
            dict set deck start [number $start]
            dict set deck ramp [number $ramp]
        }
    }
    return $deck
}

# Give the CLK waveform of a check as the characteriser drives it
proc clock_waveform {check} {
    set middle [dict get $::timing middle]
    set half [expr {[dict get $::timing related_ramp] / 2.0}]
    set level [dict get $check levels CLK]
    set points [list 0 [expr {$level * $::vdd}]]
    set edges {}
    foreach {pin edge} [dict get $check before] {
        if {$pin eq "CLK"} {
            lappend edges $edge $::char::prepare_at [expr {$::char::prepare_at + [::char::ramp $::char::prepare_transition]}]
        }
    }
    lappend edges [dict get $check related_edge] [expr {$middle - $half}] [expr {$middle + $half}]
    foreach {edge from to} $edges {
        set target [expr {$edge eq "rise"}]
        lappend points $from [expr {$level * $::vdd}] $to [expr {$target * $::vdd}]
        set level $target
    }
    return $points
}

# List where one check and side of a deck differs from the characteriser's run of it
proc differences {deck key side check} {
    set middle [dict get $::timing middle]
    set stop [dict get $::timing stop]
    set name ${key}_$side
    if {![dict exists $deck instances $name]} {
        return [list "no instance x$name"]
    }
    lassign [dict get $deck instances $name] cell nets
    set found {}
    if {$cell ne [dict get $check cell]} {
        lappend found "x$name is a $cell"
    }
    set ports [::char::ports $cell [file join $::root build extracted $cell.spice]]
    if {[llength $ports] != [llength $nets]} {
        return [concat $found [list "x$name has [llength $nets] nets for [llength $ports] ports"]]
    }

    # Compare the supplies, the loads and the level of every input at time zero
    set levels {}
    set net_of {}
    foreach port $ports net $nets {
        dict set net_of $port $net
        if {$port in {VPWR VPB VGND VNB}} {
            set supply [expr {$port in {VPWR VPB} ? "vdd" : "0"}]
            if {$net ne $supply} {
                lappend found "$port on $net"
            }
        } elseif {$port in [dict get $check outputs]} {
            if {![dict exists $deck loads $net] || [number [dict get $deck loads $net]] != [number $::load]} {
                lappend found "$port without $::load"
            }
        } elseif {$net in {0 vdd}} {
            dict set levels $port [expr {$net eq "vdd"}]
        } elseif {[dict exists $deck sources $net]} {
            set start [number [lindex [dict get $deck sources $net] 1]]
            dict set levels $port [expr {$start == $::vdd ? 1 : $start == 0 ? 0 : $start}]
        } else {
            lappend found "$port on $net, which nothing drives"
        }
    }
    if {[lsort -stride 2 $levels] ne [lsort -stride 2 [dict get $check levels]]} {
        lappend found "starts at {$levels}"
    }

    # Compare the CLK edges with the characteriser's, and the data edge with the limit and margin
    set clock [dict get $net_of CLK]
    set expected [trace [clock_waveform $check]]
    if {![dict exists $deck sources $clock] || [catch {trace [dict get $deck sources $clock]} actual] || $actual ne $expected} {
        lappend found "CLK is not {$expected}"
    }
    set sign [expr {[string match setup* [dict get $check type]] ? "-" : "+"}]
    set shift [expr {($side eq "inside") == ($sign eq "-") ? "-" : "+"}]
    set from [expr {[dict get $check levels [dict get $check pin]] * $::vdd}]
    set to [expr {([dict get $check edge] eq "rise") * $::vdd}]
    set edge "start $sign $key $shift margin"
    set expected [points [list 0 $from $edge $from "$edge + ramp" $to]]
    set data [dict get $net_of [dict get $check pin]]
    if {![dict exists $deck sources $data] || [points [dict get $deck sources $data]] ne $expected} {
        lappend found "[dict get $check pin] is not {$expected}"
    }

    # Take every level of CLK and the data pin from the corner
    foreach {pin net} [list CLK $clock [dict get $check pin] $data] {
        if {[dict exists $deck sources $net]} {
            foreach {time level} [dict get $deck sources $net] {
                if {$level ni {0 vdd}} {
                    lappend found "$pin is driven to $level"
                }
            }
        }
    }

    # Compare the window of every figure
    switch -- [dict get $check window] {
        after {set window [list $middle $stop]}
        before {set window [list 0 $middle]}
        all {set window [list 0 $stop]}
        end {set window [list [expr {$stop - 0.2e-9}] $stop]}
    }
    foreach figure [names $key $side [dict get $check outputs]] {
        if {![dict exists $deck windows $figure]} {
            lappend found "no figure $figure"
            continue
        }
        lassign [dict get $deck windows $figure] net first last
        regexp {_([a-z]+)_(peak|end)$} $figure -> output kind
        set span [expr {$kind eq "peak" ? $window : [lrepeat 2 [lindex $window 1]]}]
        if {$net ne [dict get $net_of [string toupper $output]] || [picoseconds [list $first $last]] ne [picoseconds $span]} {
            lappend found "$figure reads $net from [join [picoseconds [list $first $last]] { ps to }] ps"
        }
    }
    return $found
}

# Give the differences of one check and side in a deck with one line changed
proc altered {deck old new key side} {
    set text [slurp [file join $::cases $deck]]
    if {[set count [regsub -all -line -- $old $text $new text]] != 1} {
        error "$old is in $deck $count times"
    }
    return [differences [parse $text] $key $side [dict get $::checks $key]]
}

# Start ngspice on a deck in the folder of a corner
proc start {deck corner} {
    set path [file join $::scratch $corner $deck]
    file copy -force [file join $::cases $deck] $path
    return [open "|[list $::ngspice -b $path] 2>@1" r]
}

# Wait for a deck to end and give its log
proc log {deck corner pipe} {
    set text [read $pipe]
    set handle [open [file join $::scratch $corner [file rootname $deck].log] w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {close $pipe} message]} {
        error "ngspice failed on $deck at $corner: [lindex [split $message "\n"] 0]"
    }
    return $text
}

puts "checks of the gates in char/cells.tcl"
set checks {}
foreach cell $cells {
    set entry [dict get $::cells::cells $cell]
    foreach constraint [dict get $entry constraints] {
        lassign $constraint key pin edge related related_edge type start before window
        if {[dict exists $checks $key]} {
            ::test::report "one check named $key" 0 "both [dict get $checks $key cell] and $cell have it"
        }
        dict set checks $key [dict create cell $cell pin $pin edge $edge related $related \
            related_edge $related_edge type $type levels [::char::levels $cell $start] \
            before $before window $window outputs [dict get $entry outputs]]
    }
}
puts "  [dict size $checks] checks: [join [dict keys $checks]]"

puts "states besides the characterised ones"
dict for {key state} $states {
    lassign $state base levels
    set expected [restate [dict get $checks $base] $levels]
    set name "char/cells.tcl takes $key as $base with $levels"
    set script {expr {![dict exists $checks $key] ? "no check $key" :
        [dict get $checks $key] eq $expected ? "ok" : [dict get $checks $key levels]}}
    if {[dict exists $misses $key]} {
        ::test::miss $name $script ok [dict get $misses $key]
    } else {
        ::test::equal $name $script ok
    }
    if {![dict exists $checks $key]} {
        dict set checks $key $expected
    }
}

puts "runs of the decks"
set runs {}
set corners {}
dict for {deck entry} $decks {
    foreach corner [lindex $entry 1] {
        lappend runs [list $deck $corner]
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
}
puts "  [llength $runs] runs at [join $corners {, }]"

puts "how each deck runs its checks"
dict for {deck entry} $decks {
    set parsed($deck) [parse [slurp [file join $cases $deck]]]
}
set covered {}
dict for {key check} $checks {
    set deck ""
    dict for {name entry} $decks {
        if {[dict exists $parsed($name) instances ${key}_inside]} {
            set deck $name
        }
    }
    if {$deck eq ""} {
        ::test::report "$key is in a deck" 0 "no deck holds x${key}_inside"
        continue
    }
    dict set covered $key $deck
    foreach side {inside outside} {
        ::test::equal "$deck runs $key $side as the characteriser does" {differences $parsed($deck) $key $side $check} {}
    }
}
dict for {deck entry} $decks {
    ::test::equal "$deck starts the data ramps half a ramp before the CLK midpoint" {
        picoseconds [list [dict get $parsed($deck) start] [dict get $parsed($deck) ramp]]
    } [picoseconds [list [expr {[dict get $timing middle] - [dict get $timing constrained_ramp] / 2.0}] \
        [dict get $timing constrained_ramp]]]
    ::test::equal "$deck runs to the characteriser's end" {picoseconds [dict get $parsed($deck) transient]} \
        [picoseconds [dict get $timing stop]]
    ::test::equal "$deck takes VDD from its corner" {dict get $parsed($deck) supply} {{vdd}}
}

puts "setups and holds at $transition ns in $libraries"
set limits {}
set unread 0
foreach corner $corners {
    dict for {key deck} $covered {
        if {$corner ni [lindex [dict get $decks $deck] 1]} {
            continue
        }
        set label [label [dict get $checks $key]]
        if {[catch {limit [liberty $corner] [dict get $checks $key]} value]} {
            ::test::report "Liberty at $corner gives the $label for $key" 0 $value
            incr unread
        } else {
            ::test::report "Liberty at $corner gives the $label for $key" 1 ""
            dict set limits $corner $key $value
        }
    }
}
if {$unread} {
    puts "  the decks need every setup and hold"
    ::test::finish constraints
}

puts "preparing the decks"
file delete -force $scratch
foreach corner $corners {
    set folder [file join $scratch $corner]
    file mkdir $folder
    foreach cell $cells {
        ::test::equal "extracted netlist of $cell for $corner" {
            set netlist [file join $root build extracted $cell.spice]
            if {![file isfile $netlist]} {
                error "missing extracted netlist $netlist (run make extract)"
            }
            file copy -force $netlist $folder
            lindex ok
        } ok
    }
    set handle [open [file join $folder corner.sp] w]
    puts $handle [corner_lines $corner]
    close $handle
    set handle [open [file join $folder limits.sp] w]
    dict for {key value} [dict get $limits $corner] {
        puts $handle ".param $key=[format %.6g $value]p"
    }
    puts $handle ".param margin=${margin}p"
    close $handle
}

# Start two runs, and another whenever one ends
set logs {}
set running {}
set waiting $runs
set errors {}
proc launch {} {
    global running waiting errors
    if {![llength $waiting]} {
        return
    }
    set waiting [lassign $waiting run]
    lassign $run deck corner
    puts "  starting $deck at $corner"
    if {[catch {start $deck $corner} pipe]} {
        dict set errors $run "cannot start ngspice on $deck at $corner: $pipe"
    } else {
        dict set running $run [list $pipe [clock milliseconds]]
    }
}
launch
launch

puts "decks that differ from the characteriser"
::test::equal "B low in an A setup" {
    altered constraints_and2.sp {^(xa_setup_inside clk_setup a_setup_inside_a) vdd} {\1 0} a_setup inside
} {{starts at {CLK 0 A 1 B 0 SLEEP 0 SLEEP_B 1}}}
::test::equal "margin of the wrong sign" {
    altered constraints_and2.sp {\{start - a_setup - margin\} \{vdd\}} {{start - a_setup + margin} {vdd}} a_setup inside
} {{A is not {0 1.8 {start - a_setup - margin} 1.8 {start - a_setup - margin + ramp} 0}}}
::test::equal "CLK 10 fs late" {
    altered constraints_black_setup.sp {^vclk clk 0 pwl\(0 0 1.033333n} {vclk clk 0 pwl(0 0 1.033343n} gl_setup outside
} {{CLK is not {{0.00 ps 0.000 V} {1033.33 ps 0.000 V} {1200.00 ps 1.800 V}}}}
::test::equal "CLK 1 fs late" {
    altered constraints_black_setup.sp {^vclk clk 0 pwl\(0 0 1.033333n} {vclk clk 0 pwl(0 0 1.033334n} gl_setup outside
} {}
::test::equal "CLK at a fixed 1.8 V" {
    altered constraints_black_setup.sp {^(vclk clk 0 pwl\(0 0 1.033333n 0 1.2n) \{vdd\}} {\1 1.8} gl_setup outside
} {{CLK is driven to 1.8}}
::test::equal "supply at a fixed 1.8 V" {
    dict get [parse [regsub -line {^vvdd vdd 0 .*$} [slurp [file join $cases constraints_black_ph.sp]] {vvdd vdd 0 1.8}]] supply
} 1.8
::test::equal "hold read from the CLK midpoint" {
    altered constraints_and2.sp {(a_hold_outside_x_peak max v\(a_hold_outside_x\)) from=0} {\1 from=1.116667n} a_hold outside
} {{a_hold_outside_x_peak reads a_hold_outside_x from 1116.67 ps to 3783.33 ps}}
::test::equal "end read before the end" {
    altered constraints_black_hold.sp {(gl_hold_inside_p_end find v\(gl_hold_inside_p\)) at=3.783333n} {\1 at=3.7n} gl_hold inside
} {{gl_hold_inside_p_end reads gl_hold_inside_p from 3700.00 ps to 3700.00 ps}}
::test::equal "P without its load" {
    altered constraints_black_hold.sp {^cgl_hold_inside_p .*$} {} gl_hold inside
} {{P without 5f}}
::test::equal "figure left out" {
    altered constraints_black_setup.sp {^meas tran pl_setup_outside_g_peak .*$} {} pl_setup outside
} {{no figure pl_setup_outside_g_peak}}
::test::equal "GL low in the PH hold that decides G" {
    altered constraints_black_ph.sp {^(xph_hold_g_inside clk_hold 0 ph_hold_g_inside_ph) vdd 0} {\1 0 0} ph_hold_g inside
} {{starts at {CLK 0 GH 0 PH 0 GL 0 PL 0 SLEEP 0 SLEEP_B 1}}}
::test::equal "PL high in the PH setup that decides G" {
    altered constraints_black_ph.sp {^(xph_setup_g_outside clk_setup 0 ph_setup_g_outside_ph vdd) 0} {\1 vdd} ph_setup_g outside
} {{starts at {CLK 0 GH 0 PH 1 GL 1 PL 1 SLEEP 0 SLEEP_B 1}}}
::test::equal "PH low in the GH hold with PH high" {
    altered constraints_black_gh.sp {^(xgh_hold_ph_inside clk_hold gh_hold_ph_inside_gh) vdd} {\1 0} gh_hold_ph inside
} {{starts at {CLK 0 GH 0 PH 0 GL 0 PL 0 SLEEP 0 SLEEP_B 1}}}
::test::equal "GH setup with GL and PL high on the hold clock" {
    altered constraints_black_gh.sp {^xgh_setup_glpl_outside clk_setup} {xgh_setup_glpl_outside clk_hold} gh_setup_glpl outside
} {{CLK is not {{0.00 ps 0.000 V} {1033.33 ps 0.000 V} {1200.00 ps 1.800 V}}}}
::test::equal "PH hold on the setup clock" {
    altered constraints_black_ph.sp {^xph_hold_p_outside clk_hold} {xph_hold_p_outside clk_setup} ph_hold_p outside
} {{CLK is not {{0.00 ps 0.000 V} {100.00 ps 0.000 V} {266.67 ps 1.800 V} {1033.33 ps 1.800 V} {1200.00 ps 0.000 V}}}}

puts "states of a check"
::test::equal "GL and PL of a PH hold" {dict get [restate [dict get $checks ph_hold] {GL 1 PL 0}] levels} \
    {SLEEP 0 SLEEP_B 1 CLK 0 GH 0 PH 0 GL 1 PL 0}
::test::fails "a pin the cell lacks" {restate [dict get $checks ph_hold] {A 1}} \
    "lbd_black_1 PH hold_falling has no other pin A"
::test::fails "the checked pin itself" {restate [dict get $checks ph_hold] {PH 1}} \
    "lbd_black_1 PH hold_falling has no other pin PH"

puts "corners of the decks"
::test::equal "models, temperature and VDD of ss" {lrange [split [corner_lines ss_100C_1v60] "\n"] 1 end} \
    [list ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] ss" ".temp 100" ".param vdd=1.6"]
::test::equal "models, temperature and VDD of ff" {lrange [split [corner_lines ff_n40C_1v95] "\n"] 2 end} \
    {{.temp -40} {.param vdd=1.95}}
::test::fails "a corner of no process" {corner_lines nokit_025C_1v80} "corner nokit_025C_1v80 is not of the form *"
::test::equal "Liberty of a corner" {liberty ss_100C_1v60} [file join $libraries lbdomino__ss_100C_1v60.lib]

puts "highest output"
set two {k_inside_g_peak 0.9 k_inside_g_end 0.01 k_inside_p_peak 0.2 k_inside_p_end 0.02}
::test::equal "G higher" {level $two k inside {G P}} 0.9
::test::equal "P higher" {level [dict replace $two k_inside_g_peak 0.2 k_inside_p_peak 0.9] k inside {G P}} 0.9
::test::equal "end above the peak" {level {k_outside_x_peak 0.15 k_outside_x_end 0.17} k outside X} 0.17
::test::equal "peak above the end" {level {k_outside_x_peak 0.17 k_outside_x_end 0.15} k outside X} 0.17
::test::equal "P at the end above G at its peak" {
    level [dict replace $two k_inside_g_peak 0.3 k_inside_p_end 0.31] k inside {G P}
} 0.31

puts "worst state"
::test::equal "later state worse" {worst {ph_hold 0.15 ph_hold_g 0.4 ph_hold_p 0.3}} {ph_hold_g 0.4}
::test::equal "earlier state worse" {worst {ph_hold 0.4 ph_hold_g 0.15 ph_hold_p 0.3}} {ph_hold 0.4}
::test::equal "last state worse" {worst {ph_hold 0.15 ph_hold_g 0.3 ph_hold_p 0.4}} {ph_hold_p 0.4}
::test::equal "one state" {worst {gh_hold 0.25}} {gh_hold 0.25}
::test::fails "no state" {worst {}} "no state to judge"

puts "fail level"
::test::equal "10% of VDD passes" {passes 0.18 1.8} 1
::test::equal "just above 10% of VDD fails" {passes 0.1801 1.8} 0
::test::equal "just below 10% of VDD passes" {passes 0.1799 1.8} 1
::test::equal "just above 10% of 1.6 V fails" {passes 0.1601 1.6} 0
::test::equal "just below 10% of 1.95 V passes" {passes 0.1949 1.95} 1

puts "figures of a deck"
set sample [join [lmap name [names k inside {G P}] {format "%-20s =  1.234e-02 at=  1.2e-09" $name}] "\n"]
::test::equal "every figure printed once" {dict size [figures $sample [names k inside {G P}]]} 4
::test::fails "missing output" {figures [regsub -line {^k_inside_p_end .*$} $sample {}] [names k inside {G P}]} \
    "the deck printed k_inside_p_end 0 times"
::test::fails "output printed twice" {figures "$sample\nk_inside_g_peak = 0.1" [names k inside {G P}]} \
    "the deck printed k_inside_g_peak 2 times"
foreach value {1.2o3e-02 nan 0.1V failed} {
    ::test::fails "garbled figure $value" {
        figures [regsub -line {^(k_inside_g_end\s+=\s+)\S+} $sample "\\1$value"] [names k inside {G P}]
    } "garbled figure k_inside_g_end = $value"
}

puts "Liberty files"
set first [lindex [dict keys $checks] 0]
::test::fails "missing Liberty" {limit [file join $scratch nosuch.lib] [dict get $checks $first]} \
    "no Liberty file [file join $scratch nosuch.lib]"
set text [slurp [liberty $typical]]
set at [string first "fall_constraint" $text [string first "cell (\"lbd_and2_1\")" $text]]
set garbled [file join $scratch garbled.lib]
set handle [open $garbled w]
puts -nonewline $handle "[string range $text 0 [expr {$at - 1}]][regsub {(values\s*\(\s*"\s*)[-0-9.]+} [string range $text $at end] {\1-0.1o7}]"
close $handle
::test::fails "garbled setup table" {limit $garbled [dict get $checks a_setup]} "garbled table: {-0.1o7} is not a number in *"
::test::fails "Liberty without the black cell" {
    set handle [open [file join $scratch nocell.lib] w]
    puts -nonewline $handle [string map {"cell (\"lbd_black_1\")" "cell (\"lbd_other_1\")"} $text]
    close $handle
    limit [file join $scratch nocell.lib] [dict get $checks gh_hold]
} "no cell lbd_black_1 in *"

puts "simulating each setup and hold $margin ps inside and outside the Liberty"
while {[dict size $running]} {
    set run [lindex [dict keys $running] 0]
    lassign $run deck corner
    lassign [dict get $running $run] pipe started
    if {[catch {log $deck $corner $pipe} text]} {
        dict set errors $run $text
    } else {
        dict set logs $run $text
        puts [format "  %s at %s ended after %.0f s" $deck $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
    dict unset running $run
    launch
}

# Judge every state inside the Liberty, and the worst state of each check outside it
foreach corner $corners {
    set vdd_corner [dict get [::char::corner $corner] vdd]
    set outside_levels {}
    set groups {}
    dict for {key deck} $covered {
        if {$corner ni [lindex [dict get $decks $deck] 1]} {
            continue
        }
        set check [dict get $checks $key]
        set label [label $check]
        set run [list $deck $corner]
        set problem ""
        if {[dict exists $errors $run]} {
            set problem [dict get $errors $run]
        } elseif {[catch {
            set outputs [dict get $check outputs]
            set found [figures [dict get $logs $run] [concat [names $key inside $outputs] [names $key outside $outputs]]]
            set inside [level $found $key inside $outputs]
            set outside [level $found $key outside $outputs]
        } message]} {
            set problem $message
        }
        dict lappend groups $label $key
        if {$problem ne ""} {
            ::test::report "$label ($key) passes $margin ps inside the Liberty at $corner" 0 $problem
            dict set outside_levels $label $key ""
            continue
        }
        puts [format "  %-12s %-28s %-10s Liberty %9.6f ns, peaks %.4f V inside and %.4f V outside" \
            $corner $label $key [expr {[dict get $limits $corner $key] / 1000.0}] $inside $outside]
        set name "$label ($key) passes $margin ps inside the Liberty at $corner"
        if {[dict exists $misses $key]} {
            ::test::miss $name {passes $inside $vdd_corner} 1 [dict get $misses $key]
        } else {
            ::test::equal $name {passes $inside $vdd_corner} 1
        }
        dict set outside_levels $label $key $outside
    }
    dict for {label keys} $groups {
        set name "$label fails $margin ps outside the Liberty at $corner in its worst state"
        if {"" in [dict values [dict get $outside_levels $label]]} {
            ::test::report $name 0 "a state of the check did not run"
            continue
        }
        lassign [worst [dict get $outside_levels $label]] key highest
        ::test::equal "$name ($key)" {passes $highest $vdd_corner} 0
    }
}

puts "a deck that cannot run"
::test::fails "ngspice on a missing deck" {
    log nosuch.sp $typical [open "|[list $ngspice -b [file join $scratch nosuch.sp]] 2>@1" r]
} "ngspice failed on nosuch.sp at $typical: *"
set ngspice [file join $scratch nosuch ngspice]
::test::fails "ngspice missing" {start constraints_and2.sp $typical} "couldn't execute *"
set ngspice ngspice

if {$::test::failed == 0} {
    file delete -force $scratch
} else {
    puts "scratch kept in $scratch"
}
::test::finish constraints
