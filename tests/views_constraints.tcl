# Setup and hold of the gates

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
source [file join $root char char.tcl]
source [file join $here readers.tcl]
set cases [file join $here cases char]
cd $root

# Read the Liberty that make lib built, or the one named on the command line
set liberty [file join build lib lbdomino__tt_025C_1v80.lib]
if {[llength $argv]} {
    set liberty [lindex $argv 0]
}

set decks {
    constraints_and2.sp lbd_and2_1
    constraints_black_setup.sp lbd_black_1
    constraints_black_hold.sp lbd_black_1
}
set cells {lbd_and2_1 lbd_black_1}
set vdd 1.8
set transition 0.1
set load 5f
set margin 3
set threshold [expr {$::char::fail_level * $vdd}]
set timing [::char::constraint_timing $transition $transition]
set ngspice ngspice
set scratch [file join $root build tests constraints_[pid]]

# Give a SPICE number such as 1.2n or 5f in base units
proc number {text} {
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

# Give the setup or hold of one check at the reference transitions, in ps
proc limit {path check} {
    set library [::kit::library $path]
    set unit [dict get $library picoseconds]
    set table [table $path [dict get $check cell] [dict get $check pin] [dict get $check related] \
        [dict get $check type] [dict get $check edge]_constraint]
    set point [expr {$::transition * 1000.0 / $unit}]
    return [expr {[entry $table $point $point] * $unit}]
}

# Name a check by its cell, pin and type
proc label {check} {
    return "[dict get $check cell] [dict get $check pin] [dict get $check type]"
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

# Tell whether an output level passes a setup or hold
proc passes {level} {
    return [expr {$level <= $::threshold}]
}

# Give the instances, sources, loads and measured windows of a deck
proc parse {text} {
    set deck {instances {} sources {} loads {} windows {} transient {} start {} ramp {}}
    foreach line [split $text "\n"] {
        if {[regexp {^x(\S+)\s+(.*\S)\s+(\S+)$} $line -> name nets cell]} {
            dict set deck instances $name [list $cell $nets]
        } elseif {[regexp {^v\S+\s+(\S+)\s+0\s+pwl\((.*)\)$} $line -> net points]} {
            dict set deck sources $net $points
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
    set ports [::char::ports $cell [file join $::scratch $cell.spice]]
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

# Start ngspice on a deck in the scratch folder
proc start {deck} {
    set path [file join $::scratch $deck]
    file copy -force [file join $::cases $deck] $path
    return [open "|[list $::ngspice -b $path] 2>@1" r]
}

# Wait for a deck to end and give its log
proc log {deck pipe} {
    set text [read $pipe]
    set handle [open [file join $::scratch [file rootname $deck].log] w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {close $pipe} message]} {
        error "ngspice failed on $deck: [lindex [split $message "\n"] 0]"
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

puts "setups and holds at $transition ns in $liberty"
set limits {}
dict for {key check} $checks {
    set label [label $check]
    if {[catch {limit $liberty $check} value]} {
        ::test::report "Liberty gives the $label" 0 $value
    } else {
        ::test::report "Liberty gives the $label" 1 ""
        dict set limits $key $value
    }
}
if {[dict size $limits] != [dict size $checks]} {
    puts "  the decks need every setup and hold"
    ::test::finish constraints
}

puts "preparing the decks"
file delete -force $scratch
file mkdir $scratch
foreach cell $cells {
    ::test::equal "extracted netlist of $cell" {
        set netlist [file join $root build extracted $cell.spice]
        if {![file isfile $netlist]} {
            error "missing extracted netlist $netlist (run make extract)"
        }
        file copy -force $netlist $scratch
        lindex ok
    } ok
}
set handle [open [file join $scratch limits.sp] w]
dict for {key value} $limits {
    puts $handle ".param $key=[format %.6g $value]p"
}
puts $handle ".param margin=${margin}p"
close $handle

# Start two decks, and the third when the first ends
set logs {}
set running {}
set waiting [dict keys $decks]
proc launch {} {
    global running waiting errors
    if {![llength $waiting]} {
        return
    }
    set waiting [lassign $waiting deck]
    puts "  starting $deck"
    if {[catch {start $deck} pipe]} {
        dict set errors $deck "cannot start ngspice on $deck: $pipe"
    } else {
        dict set running $deck [list $pipe [clock milliseconds]]
    }
}
set errors {}
launch
launch

puts "how each deck runs its checks"
dict for {deck cell} $decks {
    set parsed($deck) [parse [slurp [file join $cases $deck]]]
}
set covered {}
dict for {key check} $checks {
    set deck ""
    dict for {name cell} $decks {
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
dict for {deck cell} $decks {
    ::test::equal "$deck starts the data ramps half a ramp before the CLK midpoint" {
        picoseconds [list [dict get $parsed($deck) start] [dict get $parsed($deck) ramp]]
    } [picoseconds [list [expr {[dict get $timing middle] - [dict get $timing constrained_ramp] / 2.0}] \
        [dict get $timing constrained_ramp]]]
    ::test::equal "$deck runs to the characteriser's end" {picoseconds [dict get $parsed($deck) transient]} \
        [picoseconds [dict get $timing stop]]
}

puts "decks that differ from the characteriser"
::test::equal "B low in an A setup" {
    altered constraints_and2.sp {^(xa_setup_inside clk_setup a_setup_inside_a) vdd} {\1 0} a_setup inside
} {{starts at {CLK 0 A 1 B 0 SLEEP 0 SLEEP_B 1}}}
::test::equal "margin of the wrong sign" {
    altered constraints_and2.sp {\{start - a_setup - margin\} 1.8} {{start - a_setup + margin} 1.8} a_setup inside
} {{A is not {0 1.8 {start - a_setup - margin} 1.8 {start - a_setup - margin + ramp} 0}}}
::test::equal "CLK 10 fs late" {
    altered constraints_black_setup.sp {^vclk clk 0 pwl\(0 0 1.033333n} {vclk clk 0 pwl(0 0 1.033343n} ph_setup outside
} {{CLK is not {{0.00 ps 0.000 V} {1033.33 ps 0.000 V} {1200.00 ps 1.800 V}}}}
::test::equal "CLK 1 fs late" {
    altered constraints_black_setup.sp {^vclk clk 0 pwl\(0 0 1.033333n} {vclk clk 0 pwl(0 0 1.033334n} ph_setup outside
} {}
::test::equal "hold read from the CLK midpoint" {
    altered constraints_and2.sp {(a_hold_outside_x_peak max v\(a_hold_outside_x\)) from=0} {\1 from=1.116667n} a_hold outside
} {{a_hold_outside_x_peak reads a_hold_outside_x from 1116.67 ps to 3783.33 ps}}
::test::equal "end read before the end" {
    altered constraints_black_hold.sp {(gl_hold_inside_p_end find v\(gl_hold_inside_p\)) at=3.783333n} {\1 at=3.7n} gl_hold inside
} {{gl_hold_inside_p_end reads gl_hold_inside_p from 3700.00 ps to 3700.00 ps}}
::test::equal "P without its load" {
    altered constraints_black_hold.sp {^cgh_hold_inside_p .*$} {} gh_hold inside
} {{P without 5f}}
::test::equal "figure left out" {
    altered constraints_black_setup.sp {^meas tran pl_setup_outside_g_peak .*$} {} pl_setup outside
} {{no figure pl_setup_outside_g_peak}}

puts "highest output"
set two {k_inside_g_peak 0.9 k_inside_g_end 0.01 k_inside_p_peak 0.2 k_inside_p_end 0.02}
::test::equal "G higher" {level $two k inside {G P}} 0.9
::test::equal "P higher" {level [dict replace $two k_inside_g_peak 0.2 k_inside_p_peak 0.9] k inside {G P}} 0.9
::test::equal "end above the peak" {level {k_outside_x_peak 0.15 k_outside_x_end 0.17} k outside X} 0.17
::test::equal "peak above the end" {level {k_outside_x_peak 0.17 k_outside_x_end 0.15} k outside X} 0.17
::test::equal "P at the end above G at its peak" {
    level [dict replace $two k_inside_g_peak 0.3 k_inside_p_end 0.31] k inside {G P}
} 0.31

puts "fail level"
::test::equal "10% of VDD passes" {passes 0.18} 1
::test::equal "just above 10% of VDD fails" {passes 0.1801} 0
::test::equal "just below 10% of VDD passes" {passes 0.1799} 1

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
set text [slurp $liberty]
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
    set deck [lindex [dict keys $running] 0]
    lassign [dict get $running $deck] pipe started
    if {[catch {log $deck $pipe} text]} {
        dict set errors $deck $text
    } else {
        dict set logs $deck $text
        puts [format "  %s ended after %.0f s" $deck [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
    dict unset running $deck
    launch
}

dict for {key check} $checks {
    set label [label $check]
    set deck [expr {[dict exists $covered $key] ? [dict get $covered $key] : ""}]
    set problem ""
    if {$deck eq ""} {
        set problem "no deck runs $key"
    } elseif {[dict exists $errors $deck]} {
        set problem [dict get $errors $deck]
    } elseif {[catch {
        set outputs [dict get $check outputs]
        set found [figures [dict get $logs $deck] [concat [names $key inside $outputs] [names $key outside $outputs]]]
        set inside [level $found $key inside $outputs]
        set outside [level $found $key outside $outputs]
    } message]} {
        set problem $message
    }
    if {$problem ne ""} {
        ::test::report "$label passes $margin ps inside the Liberty" 0 $problem
        ::test::report "$label fails $margin ps outside the Liberty" 0 $problem
        continue
    }
    puts [format "  %-26s Liberty %9.6f ns, peaks %.4f V inside and %.4f V outside" \
        $label [expr {[dict get $limits $key] / 1000.0}] $inside $outside]
    ::test::equal "$label passes $margin ps inside the Liberty" {passes $inside} 1
    ::test::equal "$label fails $margin ps outside the Liberty" {passes $outside} 0
}

puts "a deck that cannot run"
::test::fails "ngspice on a missing deck" {
    log nosuch.sp [open "|[list $ngspice -b [file join $scratch nosuch.sp]] 2>@1" r]
} "ngspice failed on nosuch.sp: *"
set ngspice [file join $scratch nosuch ngspice]
::test::fails "ngspice missing" {start constraints_and2.sp} "couldn't execute *"
set ngspice ngspice

if {$::test::failed == 0} {
    file delete -force $scratch
} else {
    puts "scratch kept in $scratch"
}
::test::finish constraints
