# Sleep leakage budget tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches budget.tcl]
set cases [file join $root tests cases budget]

# Read a case file
proc slurp {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Collect the script's lines instead of printing them
set said {}
proc ::budget::say {text} {
    lappend ::said $text
}

# Give the value of one printed figure
proc figure {lines name} {
    set line [lsearch -inline $lines "$name = *"]
    if {$line eq ""} {
        error "no line for $name"
    }
    return [lindex $line 2]
}

puts "parsing"
set fbuf [::budget::parse [slurp fbuf.spice] lbd_fbuf_1]
::test::equal "fbuf ports" {dict get $fbuf ports} {CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X}
::test::equal "fbuf device count" {dict size [dict get $fbuf devices]} 8
::test::equal "fbuf evaluate size" {dict get $fbuf devices XMEVAL l} 0.5
::test::equal "fbuf precharge kind" {dict get $fbuf devices XMPRE kind} pfet
set buf [::budget::parse [slurp buf.cdl] lbd_buf_1]
::test::equal "CDL skips other subcircuits" {dict size [dict get $buf devices]} 7
::test::equal "CDL spaced equals sign" {dict get $buf devices MEVAL w} 0.65
set extracted [::budget::parse [slurp extracted.spice] lbd_fbuf_1]
::test::equal "continuation line joined" {dict get $extracted devices X0 l} 0.25
::test::equal "resistor pieces joined" {lindex [dict get $extracted devices X3 nodes] 0} dyn
set fingers [::budget::parse [slurp fingers.spice] lbd_fbuf_1]
::test::equal "finger pieces joined to the port" {lindex [dict get $fingers devices X13 nodes] 0} X
::test::equal "finger pieces joined to the node" {lindex [dict get $fingers devices X1 nodes] 2} dyn
::test::equal "multiplier read" {
    dict get [::budget::parse [string map {"l=0.5" "l=0.5 m=8"} [slurp fbuf.spice]] lbd_fbuf_1] devices XMEVAL m
} 8
::test::equal "multiplier defaults to one" {dict get $fbuf devices XMEVAL m} 1
::test::fails "multiplier garbled" {
    ::budget::parse [string map {"l=0.5" "l=0.5 m=8x"} [slurp fbuf.spice]] lbd_fbuf_1
} "unparsed line: m is {8x}*"
::test::fails "missing subcircuit" {::budget::parse [slurp fbuf.spice] lbd_and2_1} "no subcircuit lbd_and2_1*"
::test::fails "missing .ends" {::budget::parse [slurp noends.spice] lbd_fbuf_1} "*has no .ends"
::test::fails "garbled device line" {::budget::parse [slurp garbled.spice] lbd_fbuf_1} "unparsed line: XMFOOT*"
::test::fails "width no number" {::budget::parse [slurp badsize.spice] lbd_fbuf_1} "unparsed line: w is {0.6S}*"
::test::fails "unknown element" {::budget::parse [slurp element.spice] lbd_fbuf_1} "unparsed line: D1*"
::test::fails "empty netlist" {::budget::parse "" lbd_fbuf_1} "no subcircuit*"

puts "finding branches"
set found [::budget::branches $fbuf dyn]
::test::equal "fbuf pull-down" {dict get $found down} {XMEVAL XMFOOT}
::test::equal "fbuf pull-ups" {dict get $found up} {XMPRE {XMKEEP XMKS}}
::test::equal "buf pull-down" {dict get [::budget::branches $buf dyn] down} MEVAL
::test::equal "extracted pull-down" {dict get [::budget::branches $extracted dyn] down} {X3 X4}
set found [::budget::branches $fingers dyn]
::test::equal "finger pull-down" {lsort [dict get $found down]} {X6 X7 X8 X9}
::test::equal "each precharge finger a branch" {lrange [dict get $found up] 0 1} {X0 X1}
::test::equal "keeper path one branch over its fingers" {lsort [lindex [dict get $found up] 2]} {X2 X3 X4 X5}
::test::equal "finger pull-up count" {llength [dict get $found up]} 3
::test::fails "netlist missing the node" {
    ::budget::branches [::budget::parse [slurp nodyn.spice] lbd_fbuf_1] dyn
} "no device on node dyn"
::test::fails "foot gate on an inner net" {
    ::budget::deck [::budget::parse [slurp innergate.spice] lbd_fbuf_1] dyn header.spice 1.8
} "the gate of XMFOOT is on internal net sn"

puts "finding the static stage"
::test::equal "fbuf output" {::budget::output $fbuf dyn} X
::test::equal "fbuf stage with its sleep device" {::budget::stage $fbuf dyn X} {XMUP XMDN XMSN}
::test::equal "extracted output" {::budget::output $extracted dyn} X
::test::equal "finger output through pieces" {::budget::output $fingers dyn} X
::test::equal "finger stage" {lsort [::budget::stage $fingers dyn X]} {X10 X11 X12 X13 X14 X15}
::test::fails "no inverter on the node" {
    ::budget::deck [::budget::parse [slurp noinverter.spice] lbd_fbuf_1] dyn header.spice 1.8
} "no inverter on node dyn"
::test::fails "two outputs on the node" {
    ::budget::output [::budget::parse [slurp twoout.spice] lbd_fbuf_1] dyn
} "node dyn drives several outputs: X, Y"

puts "writing the deck"
set deck [::budget::deck $fbuf dyn run/header.spice 1.6]
set text [dict get $deck text]
::test::equal "deck one thread" {expr {[string first "set num_threads=1" $text] >= 0}} 1
::test::equal "deck gmin" {expr {[string first ".option gmin=1e-15" $text] >= 0}} 1
::test::equal "deck header" {expr {[string first ".include run/header.spice" $text] >= 0}} 1
::test::equal "stage pull-up swept" {regexp -line {^xt1_XMUP t1_out sweep high high } $text} 1
::test::equal "stage pull-down swept" {regexp -line {^xt1_XMDN t1_out sweep t1_sn 0 } $text} 1
::test::equal "stage sleep device awake" {regexp -line {^xt1_XMSN t1_sn high 0 0 } $text} 1
::test::equal "sweep to VDD" {regexp -line {^dc vsweep 0 1.6 0.001$} $text} 1
::test::equal "trip at half VDD" {regexp -line {^meas dc t1_cross when v\(t1_out\)=0.8 cross=1$} $text} 1
::test::equal "on branches moved to the trip point" {regexp -all -line {^alter vb[123] dc = \$&t1$} $text} 3
::test::equal "off branches stay put" {regexp -all -line {^alter vb[456]} $text} 0
::test::equal "trip before the operating point" {
    expr {[string first "alter vb3" $text] < [string first "\nop\n" $text]}
} 1
::test::equal "off node at 10% of VDD" {regexp -line {^vb4 b4_node 0 0.16$} $text} 1
::test::equal "evaluate off, foot on" {
    regexp -line {^xb1_XMEVAL b1_node 0 b1_foot 0 .* w=0.65 l=0.5$} $text
} 1
::test::equal "foot gate high" {regexp -line {^xb1_XMFOOT b1_foot high 0 0 } $text} 1
::test::equal "precharge off" {regexp -line {^xb2_XMPRE b2_node high high high } $text} 1
::test::equal "sleep device off" {regexp -line {^xb3_XMKS b3_ks high high high } $text} 1
::test::equal "on: output low, keeper on" {regexp -line {^xb3_XMKEEP b3_node 0 b3_ks high } $text} 1
::test::equal "off: output high, keeper off" {regexp -line {^xb6_XMKEEP b6_node high b6_ks high } $text} 1
::test::equal "probes" {llength [dict get $deck probes]} 6
::test::equal "finger probes" {llength [dict get [::budget::deck $fingers dyn h 1.8] probes]} 8

puts "reading trip points"
set trips [dict get $deck trips]
::test::equal "trip point" {::budget::trips [slurp ok.log] $trips 1.8} {dyn 8.500000e-01}
::test::fails "trip point missing" {::budget::trips [slurp notrip.log] $trips 1.8} "no trip point for node dyn*"
::test::fails "trip point garbled" {::budget::trips [slurp badtrip.log] $trips 1.8} "trip point of node dyn is {8.5x000e-01}"
::test::fails "trip point above VDD" {::budget::trips [slurp hightrip.log] $trips 1.8} "*outside 0 to 1.8 V"
::test::fails "trip point below 0 V" {::budget::trips [slurp lowtrip.log] $trips 1.8} "*outside 0 to 1.8 V"
::test::fails "trip point at VDD" {::budget::trips "t1 = 1.8" $trips 1.8} "*outside 0 to 1.8 V"
::test::equal "trip point just under VDD" {::budget::trips "t1 = 1.799" $trips 1.8} {dyn 1.799}

puts "reading currents"
set probes [dict get $deck probes]
set biases {on {dyn 0.85} off {dyn 0.18}}
set currents [::budget::currents [slurp ok.log] $probes $biases]
::test::near "on pull-down current" {lindex [lindex $currents 0] end} 9.6e-11 1e-9
::test::near "off pull-up current" {lindex [lindex $currents 4] end} 2e-12 1e-9
::test::equal "states in order" {lmap current $currents {lindex $current 1}} {on on on off off off}
::test::fails "missing current" {::budget::currents [slurp missing.log] $probes $biases} "no current for branch b6*"
::test::fails "current not a number" {::budget::currents [slurp nan.log] $probes $biases} "current of branch b2 is {nan}"
::test::fails "current against its sense" {::budget::currents [slurp sign.log] $probes $biases} "branch b5*against its sense"
::test::fails "branch left off the trip point" {
    ::budget::currents [slurp bias.log] $probes $biases
} "branch b1 (on: down dyn XMEVAL XMFOOT) sits at 0.000000e+00 V, not at 0.85 V"
::test::fails "bias just past its tolerance" {
    ::budget::currents [string map {"b1_bias = 8.500000e-01" "b1_bias = 8.501100e-01"} [slurp ok.log]] $probes $biases
} "branch b1 * sits at 8.501100e-01 V*"
::test::equal "bias just inside its tolerance" {
    llength [::budget::currents [string map {"b1_bias = 8.500000e-01" "b1_bias = 8.500900e-01"} [slurp ok.log]] $probes $biases]
} 6
::test::fails "bias missing" {
    ::budget::currents [string map {"b4_bias" "b4_level"} [slurp ok.log]] $probes $biases
} "no bias for branch b4*"
::test::fails "bias garbled" {
    ::budget::currents [string map {"b4_bias = 1.800000e-01" "b4_bias = 1.8e-0l"} [slurp ok.log]] $probes $biases
} "bias of branch b4 is {1.8e-0l}"

puts "judging ratios"
set larger_down {{dyn off down XMEVAL 0.18 12e-12} {dyn off up XMPRE 0.18 2e-12} {dyn off up XMKS 0.18 1e-12}}
set larger_up {{dyn off down XMEVAL 0.18 1e-12} {dyn off up XMPRE 0.18 2e-12} {dyn off up XMKS 0.18 1e-12}}
::test::near "pull-down larger" {lindex [dict get [::budget::ratios $larger_down] off dyn] 2} 4.0 1e-9
::test::near "pull-up larger" {lindex [dict get [::budget::ratios $larger_up] off dyn] 2} 0.3333333 1e-6
set both {{dyn on down XMEVAL 0.85 9e-12} {dyn on up XMPRE 0.85 1e-12} {dyn off down XMEVAL 0.18 4e-12} {dyn off up XMPRE 0.18 2e-12}}
::test::near "states kept apart, on listed first" {lindex [dict get [::budget::ratios $both] on dyn] 2} 9.0 1e-9
::test::near "states kept apart, off listed first" {lindex [dict get [::budget::ratios [lreverse $both]] off dyn] 2} 2.0 1e-9
::test::fails "node without pull-up" {::budget::ratios {{dyn on down XMEVAL 0.85 1e-12}}} "node dyn lacks*in state on"
::test::fails "zero leakage" {::budget::ratios {{dyn off down XMEVAL 0.18 0} {dyn off up XMPRE 0.18 1e-12}}} "leakage of down dyn in state off is {0}"
::test::fails "unknown state" {::budget::ratios {{dyn asleep down XMEVAL 0.18 1e-12}}} "branch of dyn has state {asleep}"
::test::equal "least, smaller first" {::budget::least {one {1 1 3.5} two {1 1 5.0}}} 3.5
::test::equal "least, smaller second" {::budget::least {one {1 1 5.0} two {1 1 3.5}}} 3.5
set nodes {{one on down A 0.8 7e-12} {one on up B 0.8 1e-12} {two on down C 0.8 4e-12} {two on up D 0.8 1e-12}}
::test::near "least of two nodes, smaller second" {::budget::least [dict get [::budget::ratios $nodes] on]} 4.0 1e-9
::test::near "least of two nodes, smaller first" {::budget::least [dict get [::budget::ratios [lreverse $nodes]] on]} 4.0 1e-9
::test::fails "least of nothing" {::budget::least {}} "no ratio*"
::test::equal "just under 3" {::budget::verdict 2.99} short
::test::equal "exactly 3" {::budget::verdict 3.0} holds
::test::equal "just over 3" {::budget::verdict 3.01} holds
::test::fails "ratio garbled" {::budget::verdict 3.0x} "ratio is {3.0x}"
::test::fails "ratio not a number" {::budget::verdict nan} "ratio is {nan}"

puts "running the script"
set scratch [file join $root build test_budget [pid]]
file delete -force $scratch
set folder [file join $scratch stand-in]
file mkdir $folder
array set ::env [list SIGNOFF_VDD 1.8 SIGNOFF_HEADER run/header.spice SIGNOFF_DIR $folder \
    SIGNOFF_NETLIST [file join $cases fbuf.spice] SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_TEMP 100]
set fake [list tclsh [file join $cases ngspice.tcl]]

# Run main with one stand-in mode and return what it printed
proc run_main {mode} {
    set ::said {}
    set ::budget::ngspice [concat $::fake $mode]
    ::budget::main lbd_fbuf_1
    return $::said
}

set lines [run_main ratios]
::test::equal "figures in order" {lmap line [lrange $lines end-6 end] {lindex $line 0}} [list \
    trip_lbd_fbuf_1 leak_down_on_lbd_fbuf_1 leak_up_on_lbd_fbuf_1 \
    leak_down_off_lbd_fbuf_1 leak_up_off_lbd_fbuf_1 budget_on_lbd_fbuf_1 budget_off_lbd_fbuf_1]
::test::equal "trip point printed" {figure $lines trip_lbd_fbuf_1} 0.8500
::test::equal "on pull-down in pA" {figure $lines leak_down_on_lbd_fbuf_1} 96
::test::equal "off pull-up in pA" {figure $lines leak_up_off_lbd_fbuf_1} 3
::test::equal "on budget" {figure $lines budget_on_lbd_fbuf_1} 8.000
::test::equal "off budget" {figure $lines budget_off_lbd_fbuf_1} 4.000
::test::equal "old single figure gone" {lsearch -inline $lines "budget_lbd_fbuf_1 *"} {}
::test::equal "branch progress" {lsearch -inline $lines "  off: up dyn*XMKEEP*"} \
    "  off: up dyn at 0.18 V: 1 pA through XMKEEP W 0.84 L 1.0, XMKS W 0.42 L 0.25"
::test::equal "on ratio just under 3 is short" {lsearch -inline [run_main under_on] "  on, node dyn*"} \
    "  on, node dyn: ratio 2.990, short (at least 3)"
::test::equal "on ratio at 3 holds" {lsearch -inline [run_main at_on] "  on, node dyn*"} \
    "  on, node dyn: ratio 3.000, holds (at least 3)"
::test::equal "off ratio just under 3 is short" {lsearch -inline [run_main under_off] "  off, node dyn*"} \
    "  off, node dyn: ratio 2.990, short (at least 3)"
::test::equal "off ratio at 3 holds" {lsearch -inline [run_main at_off] "  off, node dyn*"} \
    "  off, node dyn: ratio 3.000, holds (at least 3)"
::test::equal "off budget just under 3" {figure [run_main under_off] budget_off_lbd_fbuf_1} 2.990
set ::env(SPICE_USERINIT_DIR) /elsewhere
::test::equal "own start-up file keeps hsa" {
    run_main init
    set handle [open [file join $folder spiceinit .spiceinit]]
    set init [read $handle]
    close $handle
    list [string match *ngbehavior=hsa* $init] [string match *nomodcheck* $init]
} {1 0}
::test::equal "start-up folder restored" {set ::env(SPICE_USERINIT_DIR)} /elsewhere
unset ::env(SPICE_USERINIT_DIR)
::test::fails "trip point measure failed" {run_main notrip} "ngspice reported: Error: measure*"
::test::fails "simulator crash" {run_main crash} "ngspice failed*"
::test::fails "simulator fatal line" {run_main fatal} "ngspice reported: Fatal*"
::test::fails "simulator missing" {set ::budget::ngspice no-such-ngspice; ::budget::main lbd_fbuf_1} "ngspice failed*"
::test::fails "netlist file missing" {
    set ::env(SIGNOFF_NETLIST) [file join $cases no_such.spice]
    run_main ratios
} "couldn't open*"
set ::env(SIGNOFF_NETLIST) [file join $cases fbuf.spice]
::test::fails "VDD not set" {unset ::env(SIGNOFF_VDD); run_main ratios} "SIGNOFF_VDD is not set"
set ::env(SIGNOFF_VDD) 1.8V
::test::fails "VDD garbled" {run_main ratios} "SIGNOFF_VDD is {1.8V}"
::test::fails "no cell named" {::budget::main {}} "usage:*"

puts "comparing with a whole-cell simulation in ngspice"
set folder [file join $scratch ngspice]
file mkdir $folder
set schematic [file join $root cells lbd_fbuf_1 lbd_fbuf_1.cdl]
set ::budget::ngspice ngspice

# write the models at tt and 100 C
::test::equal "PDK_ROOT set" {info exists ::env(PDK_ROOT)} 1
set models "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"
::test::equal "kit models present" {file exists $models} 1
set header [file join $folder header.spice]
set handle [open $header w]
puts $handle "* tt at 100 C\n.lib $models tt\n.temp 100"
close $handle

# run the budget on the schematic
array set ::env [list SIGNOFF_VDD 1.8 SIGNOFF_HEADER $header SIGNOFF_DIR $folder \
    SIGNOFF_NETLIST $schematic SIGNOFF_CORNER tt SIGNOFF_TEMP 100]
set ::said {}
::test::equal "budget runs on the schematic" {::budget::main lbd_fbuf_1; lindex $::said end 0} budget_off_lbd_fbuf_1

# turn the CDL's devices into subcircuit calls, as plain ngspice needs
set handle [open $schematic]
set source [read $handle]
close $handle
set handle [open [file join $folder cell.spice] w]
puts -nonewline $handle [regsub -all -line {^M} $source XM]
close $handle

# Write and run a deck of the whole cell with dyn held, asleep with X held or awake with X free
proc whole {name level output awake} {
    set text [list "Whole entry buffer" ".include $::header" ".option gmin=1e-15" \
        ".include [file join $::folder cell.spice]" "vpwr vpwr 0 1.8" "vclk clk 0 1.8" "va a 0 0" \
        "vdyn xdut.dyn 0 $level" "xdut clk a sleep sleep_b 0 0 vpwr vpwr x lbd_fbuf_1"]
    if {$awake} {
        lappend text "vsleep sleep 0 0" "vsleepb sleep_b 0 1.8"
    } else {
        lappend text "vsleep sleep 0 1.8" "vsleepb sleep_b 0 0"
    }
    if {$output ne ""} {
        lappend text "vx x 0 $output"
    }
    lappend text .control "set num_threads=1"
    if {$awake} {
        lappend text "dc vdyn 0 1.8 0.001" "meas dc whole_trip when v(x)=0.9 cross=1"
    } else {
        lappend text op "let whole_current = i(vdyn)" "print whole_current"
    }
    lappend text .endc .end
    set deck [file join $::folder $name.sp]
    set handle [open $deck w]
    puts $handle [join $text \n]
    close $handle
    return [::budget::simulate $deck [file join $::folder $name.log]]
}

# read the off branches at full precision from the budget's own log
set handle [open [file join $folder budget_lbd_fbuf_1.log]]
set log [read $handle]
close $handle
set deck [::budget::deck [::budget::parse $source lbd_fbuf_1] dyn $header 1.8]
set trip [dict get [::budget::trips $log [dict get $deck trips] 1.8] dyn]
set down 0.0
set up 0.0
foreach current [::budget::currents $log [dict get $deck probes] [list on [list dyn $trip] off {dyn 0.18}]] {
    lassign $current node state sense names volts amps
    if {$state eq "off"} {
        set $sense [expr {[set $sense] + $amps}]
    }
}

# The band is 2% of the net node current or a quarter of the pull-up, whichever is less. Halving or
# doubling either branch current moves the net current by at least half the pull-up, twice the band.
set band [expr {min(0.02 * ($down - $up), 0.25 * $up)}]
::test::near "node current is pull-down minus pull-up" {
    regexp -line {^whole_current = (\S+)$} [whole current 0.18 1.8 0] -> amps
    expr {-$amps}
} [expr {$down - $up}] [expr {$band / ($down - $up)}]

# Doubling or halving MUP or MDN moves the trip point by 40 to 75 mV at this corner, far outside 10 mV.
::test::equal "trip point matches the whole cell within 10 mV" {
    regexp -line {^whole_trip\s*=\s*(\S+)} [whole trip 0 "" 1] -> volts
    expr {abs($volts - [figure $::said trip_lbd_fbuf_1]) <= 0.010}
} 1

if {$::test::failed == 0} {
    file delete -force $scratch
}
::test::finish budget
