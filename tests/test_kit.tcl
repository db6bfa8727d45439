# Kit delay tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches kit.tcl]
set cases [file join $root tests cases kit]
set scratch [file join $root build test_kit]

# Collect the script's lines instead of printing them
set said {}
proc ::kit::say {text} {
    lappend ::said $text
}

# Run the post script on a written run.log and keep what it printed
proc post {folder {path ""}} {
    set ::said {}
    ::kit::post [file join $::cases $folder run.log] $path
    return $::said
}

# Pick one printed figure
proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no $name in {$lines}"
}

puts "reading a Liberty excerpt"
set library [::kit::library [file join $cases kit.lib]]
::test::near "time unit of 1ns in ps" {dict get $library picoseconds} 1000 1e-12
::test::near "load unit of 1 pF in fF" {dict get $library femtofarads} 1000 1e-12
::test::equal "templates read" {lsort [dict keys [dict get $library templates]]} {del_3_3 load_first_3_3}

puts "interpolating between four entries"
# kit_slow_rise, cell_rise at 0.125 ns and 7 fF (0.007 pF). The point lies between
# the rows 0.1 and 0.2 ns, a quarter of the way, and between the columns 0.004 and
# 0.008 pF, three quarters of the way. The four entries are 0.15 and 0.19 (row 0.1)
# and 0.24 and 0.30 (row 0.2).
#   row 0.1 at 0.007 pF: 0.15 + 0.75 * (0.19 - 0.15) = 0.180
#   row 0.2 at 0.007 pF: 0.24 + 0.75 * (0.30 - 0.24) = 0.285
#   at 0.125 ns:        0.180 + 0.25 * (0.285 - 0.180) = 0.20625 ns, so 206.25 ps
# Every cell_fall entry is 0.05 ns less, so the fall is 156.25 ps.
::test::near "rise from four entries" {::kit::delay $library kit_slow_rise X A cell_rise 0.125 7} 206.25 1e-9
::test::near "fall from four entries" {::kit::delay $library kit_slow_rise X A cell_fall 0.125 7} 156.25 1e-9
::test::near "load as the first index of the template" {::kit::delay $library kit_turned X A cell_rise 0.125 7} 206.25 1e-9
::test::near "fall with load as the first index" {::kit::delay $library kit_turned X A cell_fall 0.125 7} 156.25 1e-9
::test::near "on one entry" {::kit::delay $library kit_slow_rise X A cell_rise 0.1 4} 150 1e-9
::test::near "on the first corner" {::kit::delay $library kit_slow_rise X A cell_rise 0.05 2} 100 1e-9
::test::near "on the last corner" {::kit::delay $library kit_slow_rise X A cell_rise 0.2 8} 300 1e-9
set picoseconds [::kit::library [file join $cases kit_ps.lib]]
::test::near "library in ps and fF" {::kit::delay $picoseconds kit_slow_rise X A cell_rise 0.125 7} 206.25 1e-9

puts "points just outside the table"
::test::fails "transition above the table" {::kit::delay $library kit_slow_rise X A cell_rise 0.2001 5} \
    "input transition * is outside the table (0.05 to 0.2)*"
::test::fails "transition below the table" {::kit::delay $library kit_slow_rise X A cell_rise 0.0499 5} \
    "input transition * is outside the table (0.05 to 0.2)*"
::test::fails "load above the table" {::kit::delay $library kit_slow_rise X A cell_rise 0.1 8.001} \
    "output load * is outside the table (0.002 to 0.008)*"
::test::fails "load below the table" {::kit::delay $library kit_slow_rise X A cell_rise 0.1 1.999} \
    "output load * is outside the table (0.002 to 0.008)*"

puts "taking the larger of rise and fall, and the slowest input"
set saved [list $::kit::cells $::kit::transition $::kit::load]
set ::kit::transition 0.125
set ::kit::load 7
set ::kit::cells {
    lbd_rise {cell kit_slow_rise output X inputs A}
    lbd_fall {cell kit_slow_fall output X inputs A}
    lbd_and2 {cell kit_and2 output X inputs {A B}}
    lbd_and2_a {cell kit_and2 output X inputs A}
    lbd_and2_b {cell kit_and2 output X inputs B}
    lbd_and2_turned {cell kit_and2 output X inputs {B A}}
}
set kitlib [file join $cases kit.lib]
::test::equal "rise slower than fall" {::kit::figures lbd_rise $kitlib} {206.25 156.25}
::test::equal "fall slower than rise" {::kit::figures lbd_fall $kitlib} {156.25 206.25}
::test::equal "and2 from A alone" {::kit::figures lbd_and2_a $kitlib} {206.25 156.25}
::test::equal "and2 from B alone" {::kit::figures lbd_and2_b $kitlib} {156.25 206.25}
::test::equal "and2 takes A's rise and B's fall" {::kit::figures lbd_and2 $kitlib} {206.25 206.25}
::test::equal "and2 with the inputs in the other order" {::kit::figures lbd_and2_turned $kitlib} {206.25 206.25}
# every eval is 412.5 ps, twice the larger edge, so every speed is 2
set order [post post_order $kitlib]
::test::near "speed over the rise when it is larger" {figure $order speed_lbd_rise} 2 1e-6
::test::near "speed over the fall when it is larger" {figure $order speed_lbd_fall} 2 1e-6
::test::near "speed over the slowest input" {figure $order speed_lbd_and2} 2 1e-6
lassign $saved ::kit::cells ::kit::transition ::kit::load

puts "a cell of two outputs, each against its own kit cell"
set saved [list $::kit::cells $::kit::transition $::kit::load]
set ::kit::transition 0.125
set ::kit::load 7
set ::kit::cells {
    lbd_one {cell kit_and2 output X inputs {A B}}
    lbd_two {outputs {
        G {cell kit_a21o output X inputs {A1 A2 B1}}
        P {cell kit_and2 output X inputs {A B}}
    }}
}
set twolib [file join $cases two.lib]
# G takes A1's rise and A2's fall, P takes A's rise and B's fall
lassign [::kit::figures lbd_two $twolib G] g_rise g_fall
lassign [::kit::figures lbd_two $twolib P] p_rise p_fall
::test::near "G rise against the a21o" {set g_rise} 140 1e-9
::test::near "G fall against the a21o" {set g_fall} 250 1e-9
::test::near "P rise against the and2" {set p_rise} 150 1e-9
::test::near "P fall against the and2" {set p_fall} 200 1e-9
::test::fails "no output named" {::kit::figures lbd_two $twolib} "lbd_two has outputs G and P, so name one of them, not {}"
::test::fails "an output the map lacks" {::kit::figures lbd_two $twolib X} "lbd_two has outputs G and P, so name one of them, not {X}"
::test::fails "an output of a cell with one" {::kit::figures lbd_one $twolib X} "lbd_one has one output, so no output {X} is mapped"
# G over 250 ps is 2, P over 200 ps is 1
set worst [post post_two_g $twolib]
::test::near "G ratio" {figure $worst speed_g_lbd_two} 2 1e-6
::test::near "P ratio" {figure $worst speed_p_lbd_two} 1 1e-6
::test::near "cell ratio from G when G is worse" {figure $worst speed_lbd_two} 2 1e-6
::test::near "G kit fall" {figure $worst kit_fall_g_lbd_two} 250 1e-6
::test::near "P kit rise" {figure $worst kit_rise_p_lbd_two} 150 1e-6
::test::equal "cell ratio printed last" {lsearch -regexp $worst {^speed_lbd_two}} [expr {[llength $worst] - 1}]
# G evaluates more slowly (450 ps, 1.8) but P has the larger ratio (400 ps, 2)
set worst [post post_two_p $twolib]
::test::near "G ratio under P's" {figure $worst speed_g_lbd_two} 1.8 1e-6
::test::near "cell ratio from P when P is worse" {figure $worst speed_lbd_two} 2 1e-6
# 250.05 ps against 250 ps is just past a ratio of 1, 249.95 ps just under it
::test::equal "just past 1" {expr {[figure [post post_two_past $twolib] speed_lbd_two] > 1}} 1
::test::near "just past 1, its value" {figure [post post_two_past $twolib] speed_lbd_two} 1.0002 1e-6
::test::equal "just under 1" {expr {[figure [post post_two_under $twolib] speed_lbd_two] < 1}} 1
::test::fails "P missing" {post post_two_missing $twolib} "no eval_p_lbd_two line in *run.log, so lbd_two cannot be compared on P"
::test::fails "only the cell line" {post post_two_single $twolib} "no eval_g_lbd_two line in *"
::test::fails "garbled P" {post post_two_garbled $twolib} "eval_p_lbd_two is {2.0O0000e+02}, not a positive delay*"
::test::fails "an output not in the map" {post post_two_unknown $twolib} "no kit cell is mapped to q_lbd_two"
::test::fails "an output of a cell with one" {post post_one_output $twolib} "no kit cell is mapped to x_lbd_one"
::test::fails "cell line other than the slower output" {post post_two_cell_line $twolib} \
    "eval_lbd_two is 3.000000e+02 in *run.log, not the slower output's 5.000000e+02"
lassign $saved ::kit::cells ::kit::transition ::kit::load

puts "failures of the Liberty"
::test::fails "missing file" {::kit::library [file join $cases none.lib]} "no Liberty file *none.lib"
::test::fails "missing cell" {::kit::delay $library kit_inv X A cell_rise 0.1 5} "no cell kit_inv in *kit.lib"
::test::fails "missing output pin" {::kit::delay $library kit_slow_rise Y A cell_rise 0.1 5} "no pin Y in cell kit_slow_rise"
::test::fails "missing input arc" {::kit::delay $library kit_slow_rise X B cell_rise 0.1 5} "no delay arc from B to X in cell kit_slow_rise"
::test::fails "missing table" {::kit::delay $library kit_no_fall X A cell_fall 0.1 5} "no cell_fall table in kit_no_fall A to X"
::test::fails "missing template" {::kit::delay $library kit_no_template X A cell_rise 0.1 5} "no lu_table_template del_7_7*"
::test::fails "garbled value" {::kit::delay $library kit_garbled X A cell_rise 0.1 5} "garbled table: {0.15O0000000} is not a number*"
::test::fails "row one value short" {::kit::delay $library kit_short_row X A cell_rise 0.1 5} "garbled table: a row of 2 values against 3*"
::test::fails "index out of order" {::kit::delay $library kit_unsorted X A cell_rise 0.1 5} "garbled table: index_1 does not rise*"
::test::fails "attribute without colon" {::kit::delay $library kit_broken X A cell_rise 0.1 5} "garbled Liberty: expected ':' or '(' after direction at *kit.lib:*"
::test::fails "cell never closed" {::kit::delay [::kit::library [file join $cases unclosed.lib]] kit_slow_rise X A cell_rise 0.1 5} \
    "garbled Liberty: group at *unclosed.lib:* never closed"
::test::fails "slew thresholds of 10% and 90%" {::kit::library [file join $cases slew_10_90.lib]} \
    "slew_lower_threshold_pct_rise is 10.000000000 in *, not 20"
::test::fails "delay threshold of 40%" {::kit::library [file join $cases delay_40.lib]} \
    "input_threshold_pct_rise is 40.000000000 in *, not 50"
::test::fails "unmapped domino cell" {::kit::figures lbd_and3_1} "no kit cell is mapped to lbd_and3_1"
if {[info exists ::env(PDK_ROOT)]} {
    set kept $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    ::test::fails "no PDK_ROOT" {::kit::figures lbd_buf_1} "PDK_ROOT is not set*"
    set ::env(PDK_ROOT) $kept
}

puts "the kit's own Liberty"
::test::equal "buffers map to buf_1" {list [dict get $::kit::cells lbd_fbuf_1 cell] [dict get $::kit::cells lbd_buf_1 cell]} \
    {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_1}
::test::equal "new cells map to and2_1 and a21o_1" {list [dict get $::kit::cells lbd_and2_1 cell] \
    [dict get $::kit::cells lbd_black_1 outputs G cell] [dict get $::kit::cells lbd_black_1 outputs P cell]} \
    {sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__a21o_1 sky130_fd_sc_hd__and2_1}
lassign [::kit::figures lbd_buf_1] rise fall
::test::near "buf_1 rise at the reference point" {set rise} 113 0.02
::test::near "buf_1 fall at the reference point" {set fall} 122 0.02
# and2_1 is slowest to fall from B, a21o_1 from A2
set liberty [dict create buf_1 [list $rise $fall]]
dict set liberty and2_1 [::kit::figures lbd_and2_1]
::test::near "and2_1 rise at the reference point" {lindex [dict get $liberty and2_1] 0} 145.95 0.001
::test::near "and2_1 fall at the reference point" {lindex [dict get $liberty and2_1] 1} 186.03 0.001
dict set liberty a21o_1 [::kit::figures lbd_black_1 "" G]
::test::near "a21o_1 rise at the reference point" {lindex [dict get $liberty a21o_1] 0} 133.40 0.001
::test::near "a21o_1 fall at the reference point" {lindex [dict get $liberty a21o_1] 1} 203.91 0.001
::test::equal "black cell's P as the and2_1" {::kit::figures lbd_black_1 "" P} [dict get $liberty and2_1]

puts "the post script on written deck output"
set good [post post_good]
::test::near "fbuf kit rise" {figure $good kit_rise_lbd_fbuf_1} $rise 1e-5
::test::near "fbuf kit fall" {figure $good kit_fall_lbd_fbuf_1} $fall 1e-5
::test::near "fbuf speed" {figure $good speed_lbd_fbuf_1} [expr {90 / $fall}] 1e-5
::test::near "buf speed" {figure $good speed_lbd_buf_1} [expr {150 / $fall}] 1e-5
::test::equal "only the eval lines count" {llength [lsearch -all -regexp $good { = }]} 6
::test::fails "no eval line" {post post_no_eval} "no eval_CELL line in *run.log"
::test::fails "garbled eval value" {post post_garbled} "eval_lbd_buf_1 is {1.5OOOOOe+02}, not a positive delay*"
::test::fails "nan eval value" {post post_nan} "eval_lbd_fbuf_1 is {nan}, not a positive delay*"
::test::fails "zero eval value" {post post_zero} "eval_lbd_fbuf_1 is {0.000000e+00}, not a positive delay*"
::test::fails "eval printed twice" {post post_twice} "eval_lbd_buf_1 is printed twice*"
::test::fails "eval of an unmapped cell" {post post_unmapped} "no kit cell is mapped to lbd_and3_1"
::test::fails "missing run.log" {post post_none} "no deck output *post_none/run.log"

# Run the script as the sign-off does and give its exit status and output
proc program {folder} {
    set ::env(SIGNOFF_DIR) [file join $::cases $folder]
    set status [catch {exec tclsh [file join $::root benches kit.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

puts "the post script as a program"
set run [program post_good]
::test::equal "exits 0 on good output" {lindex $run 0} 0
::test::near "prints the buf speed" {figure [split [lindex $run 1] \n] speed_lbd_buf_1} [expr {150 / $fall}] 1e-5
set run [program post_none]
::test::equal "exits non-zero without run.log" {lindex $run 0} 1
::test::equal "says why" {string match "*kit: no deck output*" [lindex $run 1]} 1

# Simulate the kit's netlist of one cell in a scratch folder
proc simulate {kit} {
    global root scratch
    file mkdir $scratch
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }

    # fill in the kit's path, because ngspice does not expand it in .lib and .include
    set handle [open [file join $root benches kit_$kit.sp]]
    set text [read $handle]
    close $handle
    set handle [open [file join $scratch kit_$kit.sp] w]
    puts -nonewline $handle [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $text]
    close $handle
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $scratch .spiceinit]

    # run ngspice where it finds the kit's .spiceinit
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b kit_$kit.sp > kit_$kit.log 2>@1} message]
    cd $here
    set handle [open [file join $scratch kit_$kit.log]]
    set lines [split [read $handle] \n]
    close $handle
    if {$status} {
        error "ngspice failed: $message"
    }
    return [list [figure $lines kit_sim_rise_$kit] [figure $lines kit_sim_fall_$kit]]
}

# The kit's netlists have no junction areas and no wiring, which the Liberty's
# characterisation includes, so the simulation runs fast on both edges: 8% to 16%
# for buf_1 and a21o_1 and 17% for and2_1. A tolerance of 20% on each edge still
# catches a factor of 2. The fall-to-rise ratios agree within 5% for buf_1 and 9%
# for the others, so an exchange of the edges, which inverts ratios of 1.08 to
# 1.53, is caught.
foreach {kit edges ratio} {buf_1 0.15 0.05 and2_1 0.2 0.1 a21o_1 0.2 0.1} {
    puts "simulating the kit's netlist of $kit"
    if {[catch {simulate $kit} simulated]} {
        set problem $simulated
        set simulated [list "raised: $problem" "raised: $problem"]
    }
    lassign $simulated simulated_rise simulated_fall
    lassign [dict get $liberty $kit] rise fall
    puts "  simulated rise $simulated_rise ps, fall $simulated_fall ps; Liberty rise $rise ps, fall $fall ps"
    ::test::near "$kit simulated rise beside the Liberty" {set simulated_rise} $rise $edges
    ::test::near "$kit simulated fall beside the Liberty" {set simulated_fall} $fall $edges
    ::test::near "$kit fall over rise beside the Liberty" {expr {$simulated_fall / $simulated_rise}} [expr {$fall / $rise}] $ratio
}

::test::finish kit
