# Characteriser decks, profile and leakage checks

set root [file normalize [file dirname [info script]]/..]
source $root/tests/harness.tcl
source $root/char/char.tcl
set cases $root/tests/cases/char
set standin $cases/standin
set kit $::env(PDK_ROOT)

# Read a model section of the stand-in kit
proc standin {process} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $::standin
    set status [catch {::char::models $process} result]
    set ::env(PDK_ROOT) $saved
    return -code $status $result
}

puts "char: model lines of a process"
set combined $standin/sky130A/libs.tech/combined
::test::equal "section with a comment and a quoted include" {standin tt} [list \
    ".param mismatch_factor=1" ".include \"$combined/models/fet_tt.spice\"" ".include \"$combined/models/fet_common.spice\""]
::test::fails "process with no section" {standin nokit} "*sky130.lib.spice has no section nokit"
::test::fails "section with another statement" {standin badline} \
    "section badline of * holds a line other than .param and .include: .option scale=1.0u"
::test::fails "section including a missing file" {standin lost} "section lost of * includes models/fet_lost.spice, which is missing"
::test::fails "section including no model file" {standin params} "section params of * includes no model file"
::test::fails "section with no end" {standin open} "section open of * has no .endl"
::test::fails "kit without the library" {
    set ::env(PDK_ROOT) $cases
    set status [catch {::char::models tt} result]
    set ::env(PDK_ROOT) $kit
    return -code $status $result
} "missing kit models *"
::test::equal "the kit's typical section includes its FET models" {
    expr {[lsearch -exact [::char::models tt] ".include \"$kit/sky130A/libs.tech/combined/continuous/models_fet.spice\""] >= 0}
} 1
foreach process {ss ff sf fs} {
    ::test::equal "the kit's $process section reads" {
        expr {[lsearch -exact [::char::models $process] ".include \"$kit/sky130A/libs.tech/combined/continuous/parameters_fet_$process.spice\""] >= 0}
    } 1
}

puts "char: decks of one corner"
set ::char::extracted $cases/extracted
set cells {lbd_fbuf_1 lbd_buf_1 lbd_and2_1 lbd_black_1}
set corner [::char::corner ss_100C_1v60]
set deck [::char::deck $corner $cells $root/build/char/ss_100C_1v60]
set control [split [dict get $deck text] \n]
::test::equal "one thread in the control deck" {lsearch -all -inline $control "set num_threads=*"} {{set num_threads=1}}
foreach cell $cells {
    set circuit [split [dict get $deck circuits $cell] \n]
    ::test::equal "$cell circuit sets gmin" {regexp {\mgmin=1e-15\M} [lsearch -inline $circuit .option*]} 1
    ::test::equal "$cell circuit at 100 C" {lsearch -all -inline $circuit .temp*} {{.temp 100}}
    ::test::equal "$cell circuit loads the kit's ss section" {
        lrange [lsearch -all -inline -glob $circuit .include*] 0 end-1
    } [lmap line [::char::models ss] {expr {[string match .include* $line] ? $line : [continue]}}]
    ::test::equal "$cell supply at 1.6 V" {lsearch -all -inline $circuit "v${cell}_vdd *"} [list "v${cell}_vdd ${cell}_vdd 0 1.6"]
    ::test::equal "$cell circuit loaded once and removed" {
        list [llength [lsearch -all $control "source *$cell.cir"]] \
            [expr {[lsearch $control "source *$cell.cir"] < [lsearch -start [lsearch $control "source *$cell.cir"] $control remcirc]}]
    } {1 1}
}
::test::equal "transients of each phase but the searches" {dict get $deck transients} \
    [list arcs [expr {30 * 19}] capacitance 44 leakage 33]
::test::equal "PH rise of G and P in one transient" {
    set text [dict get $deck text]
    set delay_g [string first "meas tran d_lbd_black_1_g_ph_rise_3_3 " $text]
    set delay_p [string first "meas tran d_lbd_black_1_p_ph_rise_3_3 " $text]
    set between [string range $text $delay_g $delay_p]
    list [expr {$delay_g > 0 && $delay_p > $delay_g}] [regexp -line {^tran } $between]
} {1 0}
::test::equal "GL rise of G in a transient of its own" {
    set text [dict get $deck text]
    set delay_gl [string first "meas tran d_lbd_black_1_g_gl_rise_3_3 " $text]
    set delay_ph [string first "meas tran d_lbd_black_1_g_ph_rise_3_3 " $text]
    regexp -line {^tran } [string range $text [expr {min($delay_gl, $delay_ph)}] [expr {max($delay_gl, $delay_ph)}]]
} 1
::test::equal "a clock mark closes every phase of every cell" {
    llength [lsearch -all $control "shell sh *usage.sh *"]
} [expr {1 + 5 * 4}]
::test::equal "leakage read at the end and a decade before" {
    regexp -line {^meas tran l_lbd_fbuf_1_leak1 find \S+ at=(\S+)$} [dict get $deck text] -> at
    regexp -line {^meas tran u_lbd_fbuf_1_leak1 find \S+ at=(\S+)$} [dict get $deck text] -> earlier
    list $at $earlier
} {0.001 0.0001}
::test::fails "run folder with white space" {::char::deck $corner {lbd_buf_1} "$root/build/char/with space"} \
    "the run folder * holds white space*"

puts "char: the CLK fall of lbd_buf_1 in its two states"
set buf_arcs {}
foreach run [::char::runs lbd_buf_1] {
    if {[dict get $run kind] eq "arc"} {
        dict set buf_arcs [dict get $run arc] $run
    }
}
::test::equal "A falls with CLK, point for point" {
    set waves [::char::waveforms [dict get $buf_arcs clk_fall_a] 1.6 0.3e-9]
    list [llength [dict get $waves A]] [expr {[dict get $waves A] eq [dict get $waves CLK]}]
} {6 1}
::test::equal "A has fallen before CLK starts to fall" {
    set waves [::char::waveforms [dict get $buf_arcs clk_fall] 1.6 0.3e-9]
    list [expr {[lindex [dict get $waves A] end] == 0}] [expr {[lindex [dict get $waves A] end-1] < [lindex [dict get $waves CLK] 2]}]
} {1 1}
::test::equal "X falls in both states though A fell first in one" {
    list [::liberty::rising [dict get $buf_arcs clk_fall]] [::liberty::rising [dict get $buf_arcs clk_fall_a]]
} {{} {}}
::test::equal "both states end with CLK and A low" {
    lmap name {clk_fall clk_fall_a} {::liberty::when [::liberty::ended [dict get $buf_arcs $name]]}
} {!CLK&!A !CLK&!A}
::test::fails "an arc that claims X rises as CLK falls" {
    ::liberty::rising [dict replace [dict get $buf_arcs clk_fall] edge rise]
} "arc clk_fall of lbd_buf_1 does not rise X by its function (A)"
set saved $::cells::cells
foreach {label arcs pattern} {
    "arc whose own pin moves together with it"
        {{clk_fall X CLK fall falling_edge {CLK 1 A 1} {} {} {CLK fall}}}
        "lbd_entry_1: arc clk_fall moves CLK together with its own edge"
    "arc with ten fields"
        {{clk_fall X CLK fall falling_edge {CLK 1 A 1} {} {} {A fall} {}}}
        "lbd_entry_1: arc * does not have eight or nine fields"
    "together edge of an unknown pin"
        {{clk_fall X CLK fall falling_edge {CLK 1 A 1} {} {} {B fall}}}
        "lbd_entry_1: edge of unknown pin B"
} {
    ::cells::cell lbd_entry_1 inputs {CLK A SLEEP SLEEP_B} clock CLK outputs {X} \
        function {X "(A)"} arcs $arcs capacitances {} leakage {} constraints {}
    ::test::fails $label {
        foreach run [::char::runs lbd_entry_1] {
            ::char::waveforms $run 1.8 0.1e-9
        }
    } $pattern
}
set ::cells::cells $saved

puts "char: leakage that has settled"
# Give the leakage and its earlier reading of one run
proc leak {current earlier} {
    return [::liberty::settled [dict create l_lbd_buf_1_leak2 $current u_lbd_buf_1_leak2 $earlier] lbd_buf_1_leak2]
}
::test::equal "readings 0.99% apart" {leak -1.0e-10 -1.0099e-10} -1.0e-10
::test::fails "readings 1.01% apart, earlier higher" {leak -1.0e-10 -1.0101e-10} \
    "not settled: leakage run 2 of lbd_buf_1 is -1.0e-10 A at the end of the run and -1.0101e-10 A a decade before"
::test::fails "readings 1.01% apart, earlier lower" {leak -1.0e-10 -0.9899e-10} "not settled: *"
::test::equal "readings 0.009 pA apart at a femtoampere" {leak -1.0e-15 -1.0e-14} -1.0e-15
::test::fails "readings 0.011 pA apart at a femtoampere" {leak -1.0e-15 -1.2e-14} "not settled: *"
::test::fails "no earlier reading" {::liberty::settled [dict create l_lbd_buf_1_leak2 -1e-10] lbd_buf_1_leak2} \
    "measurement failed: leakage a decade before the end run 2 of lbd_buf_1"
::test::fails "garbled earlier reading" {leak -1.0e-10 1.0x-10} "garbled measurement: *"

puts "char: states of one setup or hold"
# Give a PH hold of lbd_black_1 with its table
proc state {values {pin PH} {type hold_falling}} {
    return [dict create pin $pin related CLK type $type edge rise values $values]
}
set both [state {{-0.070 -0.060} {-0.080 -0.050}}]
set one_sided [state {{-0.057 -0.065} {-0.066 -0.049}}]
::test::equal "later state second" {dict get [lindex [::liberty::check [list $both] $one_sided] 0] values} \
    {{-0.057 -0.06} {-0.066 -0.049}}
::test::equal "later state first" {dict get [lindex [::liberty::check [list $one_sided] $both] 0] values} \
    {{-0.057 -0.06} {-0.066 -0.049}}
::test::equal "three states make one check" {
    llength [::liberty::check [::liberty::check [list $both] $one_sided] [state {{0 0} {0 0}}]]
} 1
::test::equal "a state 1 fs later wins" {
    dict get [lindex [::liberty::check [list $both] [state {{-0.069999 -0.060} {-0.080 -0.050}}]] 0] values
} {{-0.069999 -0.06} {-0.08 -0.05}}
::test::equal "checks of other pins, types and edges stay apart" {
    llength [::liberty::check [::liberty::check [::liberty::check [list $both] [state {{0 0} {0 0}} GL]] \
        [state {{0 0} {0 0}} PH setup_rising]] [dict replace $both edge fall]]
} 4
::test::equal "a check against another related pin stays apart" {
    llength [::liberty::check [list $both] [dict replace $both related GH]]
} 2
::test::fails "states with rows missing" {::liberty::check [list $both] [state {{-0.057 -0.065}}]} \
    "states of the PH hold_falling check have 2 and 1 rows"
::test::fails "states with a value missing" {::liberty::check [list $both] [state {{-0.057} {-0.066 -0.049}}]} \
    "states of the PH hold_falling check have rows of 2 and 1 values"
::test::fails "a garbled value" {::liberty::check [list $both] [state {{-0.057 x} {-0.066 -0.049}}]} \
    "expected floating-point number but got \"x\""

puts "char: states of one delay arc"
# Give a CLK fall arc of lbd_buf_1 with its delay, slew and energy tables
proc fall {delays slews energies {pin CLK} {type falling_edge}} {
    return [dict create output X pin $pin edge fall type $type delay $delays slew $slews energy $energies]
}
set early [fall {{0.100 0.120} {0.110 0.150}} {{0.030 0.040} {0.035 0.060}} {{0.0010 0.0011} {0.0012 0.0013}}]
set fight [fall {{0.140 0.110} {0.150 0.149}} {{0.045 0.038} {0.050 0.055}} {{0.0020 0.0021} {0.0022 0.0023}}]
set picked [dict create delay {{0.140 0.120} {0.150 0.150}} slew {{0.045 0.040} {0.050 0.060}} \
    energy {{0.0020 0.0011} {0.0022 0.0013}}]
foreach {label first second} [list "later state second" $early $fight "later state first" $fight $early] {
    ::test::equal $label {
        set merged [lindex [::liberty::arc [list $first] $second] 0]
        dict create delay [dict get $merged delay] slew [dict get $merged slew] energy [dict get $merged energy]
    } $picked
}
::test::equal "a state 1 fs later gives its slew and energy" {
    set later [fall {{0.100001 0.120} {0.110 0.150}} {{0.090 0.040} {0.035 0.060}} {{0.0090 0.0011} {0.0012 0.0013}}]
    set merged [lindex [::liberty::arc [list $early] $later] 0]
    list [lindex [dict get $merged delay] 0 0] [lindex [dict get $merged slew] 0 0] [lindex [dict get $merged energy] 0 0]
} {0.100001 0.090 0.0090}
::test::equal "an equal delay keeps the state taken first" {
    set equal [fall {{0.100 0.120} {0.110 0.150}} {{0.090 0.090} {0.090 0.090}} {{0.0090 0.0090} {0.0090 0.0090}}]
    dict get [lindex [::liberty::arc [list $early] $equal] 0] slew
} {{0.030 0.040} {0.035 0.060}}
::test::equal "three states make one arc" {llength [::liberty::arc [::liberty::arc [list $early] $fight] $early]} 1
::test::equal "arcs of other pins, types, edges and outputs stay apart" {
    llength [::liberty::arc [::liberty::arc [::liberty::arc [::liberty::arc [list $early] \
        [fall {{0 0} {0 0}} {{0 0} {0 0}} {{0 0} {0 0}} A combinational]] \
        [fall {{0 0} {0 0}} {{0 0} {0 0}} {{0 0} {0 0}} CLK rising_edge]] [dict replace $early edge rise]] \
        [dict replace $early output G]]
} 5
::test::fails "states with a row missing" {::liberty::arc [list $early] [dict replace $fight slew {{0.045 0.038}}]} \
    "states of the CLK to X falling_edge arc have tables of unequal size"
::test::fails "states with a value missing" {::liberty::arc [list $early] [dict replace $fight energy {{0.002} {0.0022 0.0023}}]} \
    "states of the CLK to X falling_edge arc have tables of unequal size"
::test::fails "a first state with a value missing" {::liberty::arc [list [dict replace $early delay {{0.1 0.12} {0.11}}]] $fight} \
    "states of the CLK to X falling_edge arc have tables of unequal size"
::test::fails "a garbled delay" {::liberty::arc [list $early] [dict replace $fight delay {{0.140 x} {0.150 0.149}}]} \
    "*expected floating-point number but got \"x\""

puts "char: outputs held while CLK stays high"
set function "(A)"
::test::equal "high output stays high as its input falls with CLK high" {::liberty::held $function CLK 1 {CLK 1 A 1} {CLK 1 A 0}} 1
::test::equal "high output falls once CLK falls" {::liberty::held $function CLK 1 {CLK 1 A 0} {CLK 0 A 0}} 0
::test::equal "high output falls as CLK rises from a precharge" {::liberty::held $function CLK 1 {CLK 0 A 1} {CLK 1 A 0}} 0
::test::equal "low output follows its function with CLK high" {::liberty::held $function CLK 0 {CLK 1 A 0} {CLK 1 A 1}} 1
::test::equal "low output stays low" {::liberty::held $function CLK 0 {CLK 1 A 0} {CLK 1 A 0}} 0
::test::fails "state without the clock" {::liberty::held $function CLK 1 {A 1} {A 0}} "key \"CLK\" not known in dictionary"

puts "char: profile of a session"
# Write the clock marks of a session over the given cells, with one edited
proc marks {cells {edit {}}} {
    set lines [list "usage start - 100.00 50 100"]
    set wall 100.0
    set ticks 50
    foreach cell $cells {
        foreach phase {load arcs capacitance leakage constraints} {
            set wall [expr {$wall + 2.0}]
            incr ticks 150
            lappend lines "usage $phase $cell [format %.2f $wall] $ticks 100"
        }
    }
    foreach {index line} $edit {
        lset lines $index $line
    }
    return "Circuit: x\n[join $lines "\n measured = 1\n"]\n"
}
set profile [::char::profile [marks {lbd_buf_1 lbd_fbuf_1}] {lbd_buf_1 lbd_fbuf_1} {arcs 150}]
::test::equal "arcs of both cells" {dict get $profile phases arcs} {4.0 3.0 150}
::test::equal "each cell's sum" {dict get $profile cells lbd_fbuf_1} {10.0 7.5}
::test::equal "load of the first cell counts from the start" {lindex [dict get $profile phases load] 0} 4.0
::test::fails "a mark missing" {::char::profile [marks {lbd_buf_1}] {lbd_buf_1 lbd_fbuf_1} {}} \
    "the session printed 6 clock marks, not 11"
::test::fails "marks out of order" {
    ::char::profile [marks {lbd_buf_1} {2 "usage capacitance lbd_buf_1 104.00 350 100"}] {lbd_buf_1} {}
} "clock mark capacitance lbd_buf_1 where arcs lbd_buf_1 was due"
::test::fails "clock running backwards" {
    ::char::profile [marks {lbd_buf_1} {2 "usage arcs lbd_buf_1 101.00 350 100"}] {lbd_buf_1} {}
} "clock mark arcs lbd_buf_1 runs backwards"
::test::fails "garbled mark" {
    ::char::profile [marks {lbd_buf_1} {3 "usage capacitance lbd_buf_1 106.00 x50 100"}] {lbd_buf_1} {}
} "garbled clock mark: usage capacitance lbd_buf_1 106.00 x50 100"
::test::fails "session not found by the clock" {
    ::char::profile [marks {lbd_buf_1} {1 "usage load lbd_buf_1 no session found"}] {lbd_buf_1} {}
} "garbled clock mark: usage load lbd_buf_1 no session found"
::test::fails "no clock rate" {
    ::char::profile [marks {lbd_buf_1} {1 "usage load lbd_buf_1 102.00 200 0"}] {lbd_buf_1} {}
} "garbled clock mark: *"
::test::equal "the clock script finds no session outside ngspice" {
    exec sh $root/char/usage.sh arcs lbd_buf_1
} "\nusage arcs lbd_buf_1 no session found"

::test::finish char
