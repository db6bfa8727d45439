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
::test::fails "missing subcircuit" {::budget::parse [slurp fbuf.spice] lbd_and2_1} "no subcircuit lbd_and2_1*"
::test::fails "missing .ends" {::budget::parse [slurp noends.spice] lbd_fbuf_1} "*has no .ends"
::test::fails "garbled device line" {::budget::parse [slurp garbled.spice] lbd_fbuf_1} "unparsed line: XMFOOT*"
::test::fails "width no number" {::budget::parse [slurp badsize.spice] lbd_fbuf_1} "unparsed line: w is {0.6S}*"
::test::fails "unknown element" {::budget::parse [slurp element.spice] lbd_fbuf_1} "unparsed line: D1*"
::test::fails "empty netlist" {::budget::parse "" lbd_fbuf_1} "no subcircuit*"

puts "finding branches"
set found [::budget::branches $fbuf dyn]
::test::equal "fbuf pull-down" {dict get $found down} {XMEVAL XMFOOT}
::test::equal "fbuf pull-up count" {llength [dict get $found up]} 2
::test::equal "fbuf precharge alone" {dict get [lindex [dict get $found up] 0] devices} XMPRE
::test::equal "fbuf sleep device and keeper" {dict get [lindex [dict get $found up] 1] devices} {XMKS XMKEEP}
::test::equal "fbuf sleep device behind keeper" {dict get [lindex [dict get $found up] 1] through} XMKEEP
::test::equal "buf pull-down" {dict get [::budget::branches $buf dyn] down} MEVAL
::test::equal "extracted pull-down" {dict get [::budget::branches $extracted dyn] down} {X3 X4}
::test::fails "netlist missing the node" {
    ::budget::branches [::budget::parse [slurp nodyn.spice] lbd_fbuf_1] dyn
} "no device on node dyn"
::test::fails "foot gate on an inner net" {
    ::budget::deck [::budget::parse [slurp innergate.spice] lbd_fbuf_1] dyn header.spice 1.8
} "the gate of XMFOOT is on internal net sn"

puts "writing the deck"
set deck [::budget::deck $fbuf dyn run/header.spice 1.6]
set text [dict get $deck text]
::test::equal "deck one thread" {expr {[string first "set num_threads=1" $text] >= 0}} 1
::test::equal "deck gmin" {expr {[string first ".option gmin=1e-15" $text] >= 0}} 1
::test::equal "deck header" {expr {[string first ".include run/header.spice" $text] >= 0}} 1
::test::equal "node at 10% of VDD" {regexp -line {^vb1 b1_node 0 0.16} $text} 1
::test::equal "evaluate off, foot on" {
    regexp -line {^xb1_XMEVAL b1_node 0 b1_foot 0 .* w=0.65 l=0.5$} $text
} 1
::test::equal "foot gate high" {regexp -line {^xb1_XMFOOT b1_foot high 0 0 } $text} 1
::test::equal "precharge off" {regexp -line {^xb2_XMPRE b2_node high high high } $text} 1
::test::equal "sleep device off, drain on the keeper supply" {regexp -line {^xb3_XMKS b3_ks high high high } $text} 1
::test::equal "keeper on, between the keeper supply and the node" {regexp -line {^xb3_XMKEEP b3_node 0 b3_ks high } $text} 1
::test::equal "probes" {llength [dict get $deck probes]} 3

puts "reading currents"
set probes [dict get $deck probes]
::test::near "pull-down current" {lindex [lindex [::budget::currents [slurp ok.log] $probes] 0] 3} 1.2e-11 1e-9
::test::near "pull-up current" {lindex [lindex [::budget::currents [slurp ok.log] $probes] 1] 3} 2e-12 1e-9
::test::fails "missing current" {::budget::currents [slurp missing.log] $probes} "no current for branch b3*"
::test::fails "current not a number" {::budget::currents [slurp nan.log] $probes} "current of branch b2 is {nan}"
::test::fails "current against its sense" {::budget::currents [slurp sign.log] $probes} "*against its sense"

puts "judging ratios"
set larger_down {{dyn down XMEVAL 12e-12} {dyn up XMPRE 2e-12} {dyn up XMKS 1e-12}}
set larger_up {{dyn down XMEVAL 1e-12} {dyn up XMPRE 2e-12} {dyn up XMKS 1e-12}}
::test::near "pull-down larger" {lindex [dict get [::budget::ratios $larger_down] dyn] 2} 4.0 1e-9
::test::near "pull-up larger" {lindex [dict get [::budget::ratios $larger_up] dyn] 2} 0.3333333 1e-6
::test::fails "node without pull-up" {::budget::ratios {{dyn down XMEVAL 1e-12}}} "node dyn lacks*"
::test::fails "zero leakage" {::budget::ratios {{dyn down XMEVAL 0} {dyn up XMPRE 1e-12}}} "leakage of down dyn is {0}"
::test::equal "least, smaller first" {::budget::least {one {1 1 3.5} two {1 1 5.0}}} 3.5
::test::equal "least, smaller second" {::budget::least {one {1 1 5.0} two {1 1 3.5}}} 3.5
::test::fails "least of nothing" {::budget::least {}} "no ratio*"
::test::equal "just under 3" {::budget::verdict 2.99} short
::test::equal "exactly 3" {::budget::verdict 3.0} holds
::test::equal "just over 3" {::budget::verdict 3.01} holds
::test::fails "ratio garbled" {::budget::verdict 3.0x} "ratio is {3.0x}"
::test::fails "ratio not a number" {::budget::verdict nan} "ratio is {nan}"

puts "running the script"
set folder [file join $root build tests budget_[pid]]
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

::test::equal "figure printed" {lindex [run_main ratio4] end} "budget_lbd_fbuf_1 = 4.000"
::test::equal "pull-down printed in pA" {lsearch -inline [run_main ratio4] leak_down*} "leak_down_lbd_fbuf_1 = 12"
::test::equal "ratio just under 3 is short" {lsearch -inline [run_main under] "*node dyn*"} "  node dyn: ratio 2.990, short (at least 3)"
::test::equal "ratio just over 3 holds" {lsearch -inline [run_main over] "*node dyn*"} "  node dyn: ratio 3.010, holds (at least 3)"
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
::test::fails "simulator crash" {run_main crash} "ngspice failed*"
::test::fails "simulator fatal line" {run_main fatal} "ngspice reported: Fatal*"
::test::fails "simulator missing" {set ::budget::ngspice no-such-ngspice; ::budget::main lbd_fbuf_1} "ngspice failed*"
::test::fails "netlist file missing" {
    set ::env(SIGNOFF_NETLIST) [file join $cases no_such.spice]
    run_main ratio4
} "couldn't open*"
set ::env(SIGNOFF_NETLIST) [file join $cases fbuf.spice]
::test::fails "VDD not set" {unset ::env(SIGNOFF_VDD); run_main ratio4} "SIGNOFF_VDD is not set"
set ::env(SIGNOFF_VDD) 1.8V
::test::fails "VDD garbled" {run_main ratio4} "SIGNOFF_VDD is {1.8V}"
::test::fails "no cell named" {::budget::main {}} "usage:*"

file delete -force $folder
::test::finish budget
