# Datasheet figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root char figures.tcl]
set cases [file join $root tests cases figures]
set domino [file join $cases domino.lib]
set kit [file join $cases kit.lib]

# Collect the script's lines instead of printing them
set said {}
proc ::figures::say {text} {
    lappend ::said $text
}

# Find the one row of a printed table that begins with the given columns
proc row {text heading start} {
    set found {}
    foreach table [split [string map {\n\n \x02} $text] \x02] {
        set lines [split $table \n]
        if {[string first "| $heading |" [lindex $lines 0]] < 0} {
            continue
        }
        foreach line [lrange $lines 2 end] {
            set cells {}
            foreach cell [lrange [split [string map {\\| \x01} $line] |] 1 end-1] {
                lappend cells [string map {\x01 |} [string trim $cell]]
            }
            if {[lrange $cells 0 [llength $start]-1] eq $start} {
                lappend found $cells
            }
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] rows begin with {$start} in the table of $heading"
    }
    return [lindex $found 0]
}

# Pick one column of a printed row
proc column {text heading start index} {
    return [lindex [row $text $heading $start] $index]
}

# Read one cell of a test library with a spec of its own
proc gather {path name spec} {
    return [::figures::gather $name $spec [::figures::open_library $path]]
}

# Find the arc of one input and edge in gathered figures
proc arc {figures input edge} {
    foreach arc [dict get $figures arcs] {
        if {[dict get $arc input] eq $input && [dict get $arc edge] eq $edge} {
            return $arc
        }
    }
    error "no $input $edge arc"
}

# Name the first line in which a block differs from the printed tables
proc difference {block printed} {
    set old [split $block \n]
    set new [split $printed \n]
    for {set line 0} {$line < max([llength $old], [llength $new])} {incr line} {
        if {[lindex $old $line] ne [lindex $new $line]} {
            return "line [expr {$line + 1}] of the block is {[lindex $old $line]}, printed {[lindex $new $line]}"
        }
    }
    return none
}

puts "reading figures at a grid point"
# Every table of domino.lib runs over 0.05, 0.1 and 0.2 ns and 0.002, 0.005 and 0.008 pF,
# so the reference point is the middle entry of each.
set text [::figures::run $domino $kit]
::test::equal "CLK rise delay and slew" {lrange [row $text {Delay (ps)} {lbd_fbuf_1 CLK rising_edge {X rise}}] 4 5} {111.000 41.000}
::test::equal "CLK fall delay and slew" {lrange [row $text {Delay (ps)} {lbd_fbuf_1 CLK falling_edge {X fall}}] 4 5} {222.000 62.000}
::test::equal "A rise delay and slew" {lrange [row $text {Delay (ps)} {lbd_fbuf_1 A combinational_rise {X rise}}] 4 5} {93.000 43.000}
::test::equal "buffer rise" {lrange [row $text {Delay (ps)} {lbd_buf_1 A combinational {X rise}}] 4 5} {89.000 44.000}
::test::equal "buffer fall" {lrange [row $text {Delay (ps)} {lbd_buf_1 A combinational {X fall}}] 4 5} {70.000 40.000}
::test::equal "buffer CLK fall" {lrange [row $text {Delay (ps)} {lbd_buf_1 CLK falling_edge {X fall}}] 4 5} {146.000 39.000}
::test::equal "CLK rise energy" {column $text {Energy (fJ)} {lbd_fbuf_1 CLK rising_edge {X rise}} 4} 21.000
::test::equal "CLK fall energy" {column $text {Energy (fJ)} {lbd_fbuf_1 CLK falling_edge {X fall}} 4} 67.000
::test::equal "A rise energy" {column $text {Energy (fJ)} {lbd_fbuf_1 A combinational_rise {X rise}} 4} 30.000
::test::equal "buffer energies" {list [column $text {Energy (fJ)} {lbd_buf_1 A combinational {X rise}} 4] \
    [column $text {Energy (fJ)} {lbd_buf_1 A combinational {X fall}} 4] \
    [column $text {Energy (fJ)} {lbd_buf_1 CLK falling_edge {X fall}} 4]} {32.000 79.000 57.000}
::test::equal "area" {row $text {Library} {lbd_fbuf_1 figures_domino}} {lbd_fbuf_1 figures_domino 32.5000}
::test::equal "rise and fall capacitance where they differ" {row $text {Pin} {lbd_fbuf_1 CLK}} {lbd_fbuf_1 CLK 7.900 7.900 7.800}
::test::equal "one capacitance where rise equals fall" {row $text {Pin} {lbd_fbuf_1 SLEEP_B}} {lbd_fbuf_1 SLEEP_B 1.300 {} {}}
::test::equal "one capacitance where only one is given" {row $text {Pin} {lbd_buf_1 A}} {lbd_buf_1 A 3.500 {} {}}
::test::equal "cell leakage in pW" {column $text {Leakage (pW)} {lbd_fbuf_1 cell_leakage_power} 3} 650.000
::test::equal "state leakage in pW" {column $text {Leakage (pW)} {lbd_fbuf_1 leakage_power CLK&A} 3} 1.700
::test::equal "a state with an OR kept whole" {column $text {Leakage (pW)} {lbd_buf_1 leakage_power !A|!CLK} 3} 706.500
::test::equal "and2 CLK rise" {lrange [row $text {Delay (ps)} {lbd_and2_1 CLK rising_edge {X rise}}] 4 5} {154.000 56.000}
::test::equal "and2 B rise" {lrange [row $text {Delay (ps)} {lbd_and2_1 B combinational_rise {X rise}}] 4 5} {141.000 57.000}
::test::equal "and2 CLK fall energy" {column $text {Energy (fJ)} {lbd_and2_1 CLK falling_edge {X fall}} 4} 131.000
::test::equal "and2 evaluated leakage" {column $text {Leakage (pW)} {lbd_and2_1 leakage_power CLK&A&B} 3} 8.400
::test::equal "setup of lbd_fbuf_1" {row $text {Constraint (ps)} {lbd_fbuf_1 {A fall}}} {lbd_fbuf_1 {A fall} setup_rising CLK -78.000}
::test::equal "hold of lbd_fbuf_1" {row $text {Constraint (ps)} {lbd_fbuf_1 {A rise}}} {lbd_fbuf_1 {A rise} hold_falling CLK -45.000}
::test::equal "positive setup of lbd_buf_1" {row $text {Constraint (ps)} {lbd_buf_1 {A fall}}} {lbd_buf_1 {A fall} setup_rising CLK 69.000}
::test::equal "rising hold of lbd_buf_1" {row $text {Constraint (ps)} {lbd_buf_1 {A rise}}} {lbd_buf_1 {A rise} hold_rising CLK -77.000}
::test::equal "and2 setup of B" {column $text {Constraint (ps)} {lbd_and2_1 {B fall}} 4} -102.000
::test::equal "six tables" {regexp -all -line {^\|---} $text} 6
::test::equal "cells in order" {lmap line [lrange [split [lindex [split [string map {\n\n \x02} $text] \x02] 0] \n] 2 end] {
    lindex [split $line |] 1
}} {{ lbd_fbuf_1 } { lbd_buf_1 } { lbd_and2_1 } { lbd_black_1 } { sky130_fd_sc_hd__buf_1 } { sky130_fd_sc_hd__and2_1 } { sky130_fd_sc_hd__a21o_1 }}

puts "interpolating between points"
# buf_1 of kit.lib has entries at 0.05 and 0.2 ns and at 0.002 and 0.008 pF only. The
# reference point lies a third of the way along the transition and half way along the load.
#   cell_rise 0.06 0.09 / 0.12 0.18:  rows 0.075 and 0.150, so 0.075 + (0.150 - 0.075) / 3 = 0.100 ns
#   cell_fall 0.08 0.10 / 0.14 0.16:  rows 0.090 and 0.150, so 0.110 ns
#   rise_transition 0.02 0.05 / 0.05 0.08:  rows 0.035 and 0.065, so 0.045 ns
#   fall_transition 0.01 0.03 / 0.04 0.06:  rows 0.020 and 0.050, so 0.030 ns
#   rise_power 0.004 0.006 / 0.007 0.009:  rows 0.005 and 0.008, so 0.006 pJ
#   fall_power 0.001 0.003 / 0.004 0.006:  rows 0.002 and 0.005, so 0.003 pJ
set buffer [gather $kit sky130_fd_sc_hd__buf_1 [dict get $::figures::cells sky130_fd_sc_hd__buf_1]]
::test::near "rise delay between points" {dict get [arc $buffer A rise] delay} 100.0 1e-9
::test::near "fall delay between points" {dict get [arc $buffer A fall] delay} 110.0 1e-9
::test::near "rise slew between points" {dict get [arc $buffer A rise] slew} 45.0 1e-9
::test::near "fall slew between points" {dict get [arc $buffer A fall] slew} 30.0 1e-9
::test::near "rise energy between points" {dict get [arc $buffer A rise] energy} 6.0 1e-9
::test::near "fall energy between points" {dict get [arc $buffer A fall] energy} 3.0 1e-9
::test::equal "printed kit row" {row $text {Delay (ps)} {sky130_fd_sc_hd__buf_1 A combinational {X rise}}} \
    {sky130_fd_sc_hd__buf_1 A combinational {X rise} 100.000 45.000}
::test::equal "kit leakage read in pW" {column $text {Leakage (pW)} {sky130_fd_sc_hd__buf_1 cell_leakage_power} 3} 1200.000
::test::equal "kit energy given" {column $text {Energy (fJ)} {sky130_fd_sc_hd__and2_1 A combinational {X rise}} 4} 10.000
::test::equal "kit energy not given" {column $text {Energy (fJ)} {sky130_fd_sc_hd__and2_1 B combinational {X rise}} 4} {not given}
::test::equal "kit edge not given" {column $text {Energy (fJ)} {sky130_fd_sc_hd__and2_1 A combinational {X fall}} 4} {not given}

puts "a library in other units"
# domino_ps.lib holds the two buffers of domino.lib in ps, fF, pW and mV
set buffers {lbd_fbuf_1 lbd_buf_1 sky130_fd_sc_hd__buf_1}
set said {}
set printed [::figures::run [file join $cases domino_ps.lib] $kit $buffers]
::test::equal "same tables from ps, fF, pW and mV" {set printed} [::figures::run $domino $kit $buffers]
::test::equal "setup read in ps" {column $printed {Constraint (ps)} {lbd_fbuf_1 {A fall}} 4} -78.000
::test::equal "units read from the header" {lindex $said 1} \
    "figures_domino: time unit 1 ps, load unit 1 fF, energy unit 1e-06 fJ, leakage unit 1 pW"

puts "the slower of two inputs"
# A is slower on the rise (150 against 140 ps) and B on the fall (170 against 160 ps)
foreach cell {sky130_fd_sc_hd__and2_1 kit_and2_turned} {
    foreach order {{A B} {B A}} {
        set spec [dict get $::figures::cells sky130_fd_sc_hd__and2_1]
        dict set spec slower $order
        set figures [gather $kit $cell $spec]
        ::test::equal "$cell, inputs $order, both edges" {lmap arc [dict get $figures slower] {
            list [dict get $arc input] [dict get $arc edge] [format %.3f [dict get $arc delay]]
        }} {{A rise 150.000} {B fall 170.000}}
    }
}
::test::equal "printed slower rise" {lrange [row $text {Delay (ps)} {sky130_fd_sc_hd__and2_1 {A (slower of A, B)}}] 3 5} {{X rise} 150.000 60.000}
::test::equal "printed slower fall" {lrange [row $text {Delay (ps)} {sky130_fd_sc_hd__and2_1 {B (slower of A, B)}}] 3 5} {{X fall} 170.000 41.000}
set arcs {{input A edge rise delay 2.0} {input B edge rise delay 3.0} {input A edge fall delay 5.0} {input B edge fall delay 4.0}}
::test::equal "B slower, listed first" {dict get [::figures::slower $arcs {B A} rise] input} B
::test::equal "B slower, listed second" {dict get [::figures::slower $arcs {A B} rise] input} B
::test::equal "A slower, listed first" {dict get [::figures::slower $arcs {A B} fall] input} A
::test::equal "A slower, listed second" {dict get [::figures::slower $arcs {B A} fall] input} A
::test::fails "no arc of the inputs" {::figures::slower $arcs {C D} rise} "no rise arc from any of {C D}"

puts "the slowest of three inputs"
# B1 is slowest on the rise (130 against 125 and 120 ps) and A1 on the fall (200 against 190 and 180 ps)
foreach cell {sky130_fd_sc_hd__a21o_1 kit_a21o_turned} {
    foreach order {{A1 A2 B1} {A1 B1 A2} {A2 A1 B1} {A2 B1 A1} {B1 A1 A2} {B1 A2 A1}} {
        set spec [dict get $::figures::cells sky130_fd_sc_hd__a21o_1]
        dict set spec slower $order
        set figures [gather $kit $cell $spec]
        ::test::equal "$cell, inputs $order, both edges" {lmap arc [dict get $figures slower] {
            list [dict get $arc input] [dict get $arc edge] [format %.3f [dict get $arc delay]]
        }} {{B1 rise 130.000} {A1 fall 200.000}}
    }
}
::test::equal "printed slowest rise" {lrange [row $text {Delay (ps)} {sky130_fd_sc_hd__a21o_1 {B1 (slowest of A1, A2, B1)}}] 3 5} {{X rise} 130.000 54.000}
::test::equal "printed slowest fall" {lrange [row $text {Delay (ps)} {sky130_fd_sc_hd__a21o_1 {A1 (slowest of A1, A2, B1)}}] 3 5} {{X fall} 200.000 42.000}
::test::equal "a21o energy" {column $text {Energy (fJ)} {sky130_fd_sc_hd__a21o_1 A2 combinational {X fall}} 4} 7.000
set arcs {
    {input A1 edge rise delay 2.0} {input A2 edge rise delay 3.0} {input B1 edge rise delay 4.0}
    {input A1 edge fall delay 6.0} {input A2 edge fall delay 5.0} {input B1 edge fall delay 4.0}
}
foreach order {{A1 A2 B1} {B1 A2 A1} {A2 B1 A1}} {
    ::test::equal "B1 slowest rise, inputs $order" {dict get [::figures::slower $arcs $order rise] input} B1
    ::test::equal "A1 slowest fall, inputs $order" {dict get [::figures::slower $arcs $order fall] input} A1
}

puts "a cell of two outputs"
set black [dict get $::figures::cells lbd_black_1]
::test::equal "G from CLK" {lrange [row $text {Delay (ps)} {lbd_black_1 CLK rising_edge {G rise}}] 4 5} {168.000 72.000}
::test::equal "P from CLK" {lrange [row $text {Delay (ps)} {lbd_black_1 CLK rising_edge {P rise}}] 4 5} {169.000 67.000}
::test::equal "G precharge" {lrange [row $text {Delay (ps)} {lbd_black_1 CLK falling_edge {G fall}}] 4 5} {179.000 44.000}
::test::equal "P precharge" {lrange [row $text {Delay (ps)} {lbd_black_1 CLK falling_edge {P fall}}] 4 5} {163.000 41.000}
::test::equal "PH to G" {lrange [row $text {Delay (ps)} {lbd_black_1 PH combinational_rise {G rise}}] 4 5} {157.000 73.000}
::test::equal "PH to P" {lrange [row $text {Delay (ps)} {lbd_black_1 PH combinational_rise {P rise}}] 4 5} {150.000 66.000}
::test::equal "PH energy of G" {column $text {Energy (fJ)} {lbd_black_1 PH combinational_rise {G rise}} 4} 64.000
::test::equal "PH energy of P" {column $text {Energy (fJ)} {lbd_black_1 PH combinational_rise {P rise}} 4} 63.000
::test::equal "nine arcs" {llength [dict get [gather $domino lbd_black_1 $black] arcs]} 9
::test::equal "setups and holds of four pins" {lmap check [dict get [gather $domino lbd_black_1 $black] constraints] {
    format "%s %s %.3f" [dict get $check pin] [dict get $check edge] [dict get $check value]
}} {{GH fall -107.000} {GH rise -49.000} {PH fall -104.000} {PH rise -70.000} {GL fall -117.000} {GL rise -41.000} {PL fall -119.000} {PL rise -43.000}}
::test::fails "output P not listed" {
    set spec $black
    dict unset spec outputs P
    gather $domino lbd_black_1 $spec
} "lbd_black_1 has a pin P that the figures do not list"
::test::fails "arc of P not listed" {
    set spec $black
    dict set spec outputs P [lrange [dict get $spec outputs P] 0 end-1]
    gather $domino lbd_black_1 $spec
} "lbd_black_1 has an arc PL (combinational_rise) to P rise that the figures do not list"
::test::fails "arc of the other output asked of G" {
    set spec $black
    dict set spec outputs G [concat [dict get $spec outputs G] {{PL combinational_rise rise}}]
    gather $domino lbd_black_1 $spec
} "no arc PL (combinational_rise) to G rise in cell lbd_black_1"
::test::fails "data pin not listed" {
    set spec $black
    dict set spec pins {CLK GH PH GL SLEEP SLEEP_B}
    gather $domino lbd_black_1 $spec
} "lbd_black_1 has a pin PL that the figures do not list"

puts "setups and holds"
set checked {
    library domino pins {CLK A} energies required outputs {X {{A combinational rise}}}
    constraints {{A CLK setup_rising fall} {A CLK hold_falling rise}}
}
::test::equal "turned template, same setup" {dict get [lindex [dict get [gather $domino lbd_turned_check $checked] constraints] 0] value} -78.0
set library [::kit::library $domino]
foreach cell {lbd_no_hold lbd_turned_check} {
    set arc [lindex [::figures::checks [::kit::cell $library $cell] $cell] 0 end]
    set table [::kit::table $library $arc fall_constraint $cell {related_pin_transition constrained_pin_transition}]
    ::test::equal "$cell, slow CLK and fast A" {::kit::lookup $table 0.2 0.05} -0.076
    ::test::equal "$cell, fast CLK and slow A" {::kit::lookup $table 0.05 0.2} -0.08
}
::test::fails "missing hold" {gather $domino lbd_no_hold $checked} "no hold_falling rise_constraint of A against CLK in cell lbd_no_hold"
::test::fails "hold not listed" {
    set spec [dict get $::figures::cells lbd_fbuf_1]
    dict set spec constraints {{A CLK setup_rising fall}}
    gather $domino lbd_fbuf_1 $spec
} "lbd_fbuf_1 has a hold_falling rise_constraint of A against CLK that the figures do not list"
::test::fails "hold asked of a kit cell" {
    set spec [dict get $::figures::cells sky130_fd_sc_hd__buf_1]
    dict set spec constraints {{A CLK hold_falling rise}}
    gather $kit sky130_fd_sc_hd__buf_1 $spec
} "no hold_falling rise_constraint of A against CLK in cell sky130_fd_sc_hd__buf_1"
::test::fails "garbled setup" {gather $domino lbd_garbled_check $checked} "garbled table: {-0.O78} is not a number*"
::test::fails "data transition just past the table" {gather $domino lbd_short_check $checked} \
    "constrained pin transition 0.1 is outside the table (0.05 to 0.0999) of fall_constraint of lbd_short_check A against CLK (setup_rising)"
::test::fails "template over the load" {gather $domino lbd_check_over_load $checked} \
    "template constraint_over_load of * runs over {related_pin_transition total_output_net_capacitance}, not related pin transition and constrained pin transition"
::test::fails "pulse width check" {gather $domino lbd_pulse $checked} \
    "lbd_pulse A against CLK is a min_pulse_width check, and the figures cover setup and hold only"
::test::fails "check without a table" {gather $domino lbd_empty_check $checked} \
    "lbd_empty_check A against CLK (hold_falling) has neither rise_constraint nor fall_constraint"

puts "the edges of the tables"
set single {library domino pins {A} energies required outputs {X {{A combinational rise}}}}
::test::near "point on the last corner" {dict get [arc [gather $domino lbd_edge $single] A rise] delay} 89.0 1e-9
::test::fails "transition just past the table" {gather $domino lbd_short_transition $single} \
    "input transition 0.1 is outside the table (0.05 to 0.0999) of cell_rise of lbd_short_transition A*"
::test::fails "load just past the table" {gather $domino lbd_short_load $single} \
    "output load 0.005 is outside the table (0.002 to 0.00499) of cell_rise of lbd_short_load A*"
::test::fails "load just past the energy table" {gather $domino lbd_short_energy $single} \
    "output load 0.005 is outside the table (0.002 to 0.00499) of rise_power of lbd_short_energy A*"

puts "missing and garbled inputs"
set buffer [dict get $::figures::cells lbd_buf_1]
set both {library domino pins {A} energies required outputs {X {{A combinational rise} {A combinational fall}}}}
::test::fails "missing Liberty" {::figures::run [file join $cases none.lib] $kit} "no Liberty file *none.lib"
::test::fails "missing kit Liberty" {::figures::run $domino [file join $cases nokit.lib]} "no Liberty file *nokit.lib"
::test::fails "missing cell" {gather $domino lbd_or2_1 $buffer} "no cell lbd_or2_1 in *domino.lib"
::test::fails "cell not in the list" {::figures::run $domino $kit {lbd_or2_1}} "no cell lbd_or2_1 in the figures' list"
::test::fails "missing pin" {gather $domino lbd_no_sleep_b $buffer} "no pin SLEEP_B in cell lbd_no_sleep_b"
::test::fails "missing arc" {gather $domino lbd_no_fall $both} "no arc A (combinational) to X fall in cell lbd_no_fall"
::test::fails "missing slew" {gather $domino lbd_no_slew $single} "no rise_transition table in lbd_no_slew A*"
::test::fails "missing energy" {gather $domino lbd_no_energy $both} "no fall_power from A to X in cell lbd_no_energy"
::test::fails "kit energy required of our cells" {
    set spec [dict get $::figures::cells sky130_fd_sc_hd__and2_1]
    dict set spec energies required
    gather $kit sky130_fd_sc_hd__and2_1 $spec
} "no fall_power from A to X in cell sky130_fd_sc_hd__and2_1"
::test::fails "garbled value" {gather $domino lbd_garbled $single} "garbled table: {0.O89} is not a number*"
::test::fails "row one value short" {gather $domino lbd_short_row $single} "garbled table: a row of 2 values against 3*"
::test::fails "garbled area" {gather $domino lbd_garbled_area $single} "garbled Liberty: area of lbd_garbled_area is {1.2.3}, not a number"
::test::fails "arc not listed" {gather $domino lbd_extra $single} "lbd_extra has an arc SLEEP (combinational) to X fall that the figures do not list"
::test::fails "arc given twice" {gather $domino lbd_twice $single} "arc A (combinational) to X rise is given 2 times in cell lbd_twice"
::test::fails "constraint arc" {gather $domino lbd_setup $single} "lbd_setup A to X is a setup_rising arc*"
::test::fails "cell never closed" {gather [file join $cases unclosed.lib] lbd_buf_1 $buffer} "garbled Liberty: group at *unclosed.lib:* never closed"
::test::fails "no leakage unit" {::figures::open_library [file join $cases no_leakage_unit.lib]} "no leakage_power_unit in the header of *"
::test::fails "unknown voltage unit" {::figures::open_library [file join $cases kilovolt.lib]} "unknown unit {1 kv} in *kilovolt.lib"
::test::fails "old internal power unit" {::figures::open_library [file join $cases internal_unit.lib]} "*gives internal_power_unit*"
::test::fails "three arguments" {::figures::main {a b c}} "usage: *"
if {[info exists ::env(PDK_ROOT)]} {
    set kept $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    ::test::fails "no PDK_ROOT" {::figures::main {}} "PDK_ROOT is not set*"
    set ::env(PDK_ROOT) $kept
}

puts "the block of a Markdown file"
set scratch [file join $root build test_figures [pid]]
file mkdir $scratch
set copy [file join $scratch block.md]
file copy -force [file join $cases block.md] $copy
set before [::figures::read_text $copy]
::test::equal "stale block read" {::figures::block $before $copy} \
    "| Cell | Library | Area (\u00b5m\u00b2) |\n|---|---|---|\n| lbd_fbuf_1 | figures_domino | 30.0000 |"
::test::equal "stale block found" {difference [::figures::block $before $copy] $text} \
    "line 3 of the block is {| lbd_fbuf_1 | figures_domino | 30.0000 |}, printed {| lbd_fbuf_1 | figures_domino | 32.5000 |}"
::test::equal "stale block rewritten" {::figures::rewrite $copy $text} 1
set after [::figures::read_text $copy]
::test::equal "block holds the tables" {::figures::block $after $copy} $text
::test::equal "text before kept" {string range $after 0 [string first "<!-- figures.tcl end" $after]-1} \
    "[string range $before 0 [string first "\n\n| Cell" $before]]\n$text\n\n"
::test::equal "text after kept" {string range $after [string first "<!-- figures.tcl end" $after] end} \
    [string range $before [string first "<!-- figures.tcl end" $before] end]
::test::equal "fresh block left alone" {::figures::rewrite $copy $text} 0
::test::equal "file unchanged the second time" {::figures::read_text $copy} $after
::test::equal "no copy left beside it" {glob -nocomplain -directory $scratch *.figures} {}
::test::fails "no end marker" {::figures::block [::figures::read_text [file join $cases no_end.md]] no_end.md} \
    "no line <!-- figures.tcl end --> in no_end.md"
::test::fails "markers twice" {::figures::rewrite [file join $cases twice.md] $text} \
    "2 lines <!-- figures.tcl begin --> in *twice.md"
::test::fails "markers reversed" {::figures::rewrite [file join $cases reversed.md] $text} \
    "*reversed.md ends the block of figures.tcl before it begins it"
::test::fails "no Markdown file" {::figures::rewrite [file join $cases none.md] $text} "no Markdown file *none.md"
::test::fails "update without a file" {::figures::main {--update}} "usage: *"
::test::fails "unknown option" {::figures::main [list --write $copy]} "usage: *"

puts "the update option"
file copy -force [file join $cases block.md] $copy
::figures::main [list --update $copy $domino $kit]
::test::equal "block rewritten from the command" {::figures::block [::figures::read_text $copy] $copy} $text
set run [exec tclsh [file join $root char figures.tcl] --update $copy $domino $kit 2>@1]
::test::equal "command reports a fresh block" {string match "*already holds these tables*" $run} 1
file delete -force $scratch

puts "the committed typical Liberty"
set typical [file join $root lib lbdomino__tt_025C_1v80.lib]
set library [::kit::library $typical]
set entry {}
foreach timing [::kit::find [::kit::pin [::kit::cell $library lbd_fbuf_1] lbd_fbuf_1 X] group timing] {
    set body [lindex $timing 3]
    if {[::kit::attribute $body related_pin CLK] eq "CLK" && [::kit::attribute $body timing_type CLK] eq "rising_edge"} {
        set table [::kit::table $library $body cell_rise "lbd_fbuf_1 CLK to X"]
        set row [lsearch -exact -real [dict get $table transition] 0.1]
        set column [lsearch -exact -real [dict get $table load] 0.005]
        set entry [format %.3f [expr {[lindex [dict get $table values] $row $column] * 1000}]]
    }
}
puts "  table entry at 0.1 ns and 0.005 pF: $entry ps"
::test::equal "CLK rise delay of lbd_fbuf_1 against its table" {
    set printed [::figures::run $typical [file join $::env(PDK_ROOT) $::figures::kit_liberty]]
    column $printed {Delay (ps)} {lbd_fbuf_1 CLK rising_edge {X rise}} 4
} $entry

puts "the committed datasheet"
# Refresh the block with tclsh char/figures.tcl --update doc/datasheet.md when this fails.
::test::equal "datasheet tables are those of the committed Liberty" {
    set datasheet [file join $root doc datasheet.md]
    set block [::figures::block [::figures::read_text $datasheet] $datasheet]
    difference $block [::figures::run $typical [file join $::env(PDK_ROOT) $::figures::kit_liberty]]
} none

::test::finish figures
