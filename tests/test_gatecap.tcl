# Sleep pin capacitance tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches gatecap.tcl]
set cases [file join $root tests cases gatecap]
set kit $::env(PDK_ROOT)
set standin [file join $cases standin]

# Read a case file
proc slurp {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Collect the script's lines instead of printing them
set said {}
proc ::gatecap::say {text} {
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

# Give the hand figure of one pin with the kit in PDK_ROOT
proc hand {corner cell pin} {
    return [dict get [::gatecap::hand $corner $cell [list $pin]] $pin]
}

# Judge every sleep pin of both cells against one Liberty text
proc verdicts {text} {
    set result {}
    foreach cell {lbd_fbuf_1 lbd_buf_1} {
        foreach pin {SLEEP SLEEP_B} {
            lappend result [::gatecap::judge [hand tt $cell $pin] [::gatecap::liberty $text $cell $pin]]
        }
    }
    return $result
}

# Tell for each sleep pin of a cell whether its Liberty figure fails
proc caught {text cell} {
    set result {}
    foreach pin {SLEEP SLEEP_B} {
        lappend result [expr {[::gatecap::judge [hand tt $cell $pin] [::gatecap::liberty $text $cell $pin]] ne "agrees"}]
    }
    return $result
}

puts "evaluating expressions"
set scope {a 2 b {{a*3}} self {{self+1}} one {{two}} two {'one'}}
::test::equal "plain number" {::gatecap::evaluate 4.148E-9 {}} 4.148e-9
::test::equal "scale suffix" {::gatecap::evaluate 1.0u {}} 1e-6
::test::equal "meg is not milli" {::gatecap::evaluate 2meg {}} 2000000.0
::test::equal "division in floating point" {::gatecap::evaluate {{1/2}} {}} 0.5
::test::equal "names through names" {::gatecap::evaluate {'b / A'} $scope} 3.0
::test::equal "statistics at their nominal" {
    ::gatecap::evaluate {{0.0+a*0.0} + 1*0*AGAUSS(0,1.5e-09,1) + GAUSS(5,0.1,1)} $scope
} 5.0
::test::fails "name not defined" {::gatecap::evaluate {{c*2}} $scope} "parameter c is not defined"
::test::fails "name refers to itself" {::gatecap::evaluate self $scope} "parameter self refers to itself*"
::test::fails "names refer to each other" {::gatecap::evaluate one $scope} "parameter one refers to itself*"
::test::fails "unknown function" {::gatecap::evaluate {nosuch(1)} {}} "garbled expression {nosuch(1)}: unknown function nosuch"
::test::fails "unknown suffix" {::gatecap::evaluate 4.1x {}} "garbled expression {4.1x}: unknown suffix x"
::test::fails "stray character" {::gatecap::evaluate {2 $ 3} {}} "garbled expression {2 \$ 3}"
::test::fails "broken arithmetic" {::gatecap::evaluate {2 * } {}} "garbled expression {2 * }"
::test::fails "empty braces" {::gatecap::evaluate "{}" {}} "garbled expression {{}}: empty"
::test::equal "assignments with spaces in values" {
    ::gatecap::assignments {A = 1 b={x + y} c='2 * 3' d = {0.1} + e*AGAUSS(0,1,1)}
} {a 1 b {{x + y}} c {'2 * 3'} d {{0.1} + e*AGAUSS(0,1,1)}}
::test::fails "assignment after junk" {::gatecap::assignments {junk a = 1}} "garbled assignment: junk a = 1"
::test::fails "assignment without a value" {::gatecap::assignments {a = 1 b =}} "garbled assignment: no value for b*"
::test::fails "continuation with nothing before" {::gatecap::statements "+ a = 1"} "garbled line: continuation*"
::test::equal "comments dropped, lines joined" {
    ::gatecap::statements "* title\n.param a = 1 ; note\n* between\n+ b = 2\n"
} {{.param a = 1 b = 2}}

puts "reading the schematic"
set ::gatecap::cells [file join $cases cells]
set written [file join $root build test_gatecap written_[pid]]
file mkdir $written
set twice [::gatecap::schematic [file join $cases cells twice twice.cdl] twice]
::test::equal "ports" {dict get $twice ports} {CLK SLEEP SLEEP_B VGND VNB VPB VPWR X}
::test::equal "spaced equals sign" {dict get $twice devices MDRAIN w} 0.42
::test::equal "m defaults to 1" {dict get $twice devices MONE m} 1
::test::equal "m of 2" {dict get $twice devices MTWO m} 2
::test::equal "gates on SLEEP, drain on SLEEP left out" {::gatecap::gated $twice twice SLEEP} {MONE MTWO}
::test::equal "gate on SLEEP_B only" {::gatecap::gated $twice twice SLEEP_B} MOTHER
::test::equal "pin case ignored" {::gatecap::gated $twice twice sleep_b} MOTHER
::test::fails "pin with no gate" {::gatecap::gated $twice twice VPWR} "pin VPWR of twice drives no gate"
::test::fails "pin that is not a port" {::gatecap::gated $twice twice sn} "twice has no pin sn"

# Write a schematic text to a file and read it
proc written {text} {
    set path [file join $::written cell.cdl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return [::gatecap::schematic $path cell]
}
set line "MKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26"
proc one_device {line} {
    return [written ".SUBCKT cell SLEEP VPWR VPB\n$line\n.ENDS\n"]
}
::test::equal "well-formed line" {dict get [one_device $line] devices MKS l} 0.25
::test::fails "garbled width" {one_device [string map {W=0.84 W=0.8x4} $line]} "*MKS has no positive W"
::test::fails "width with a unit" {one_device [string map {W=0.84 W=0.84u} $line]} "*MKS has no positive W"
::test::fails "no length" {one_device [string map {L=0.25 {}} $line]} "*MKS has no positive L"
::test::fails "zero width" {one_device [string map {W=0.84 W=0} $line]} "*MKS has no positive W"
::test::fails "unknown parameter" {one_device "$line nf=2"} "*MKS has an unknown parameter 'nf=2'"
::test::fails "bare word" {one_device "$line extra"} "*cannot read 'extra' on the line of MKS"
::test::fails "m of 0" {one_device "$line m=0"} "*MKS has no whole finger count m"
::test::fails "m of 1.5" {one_device "$line m=1.5"} "*MKS has no whole finger count m"
::test::fails "too few nodes" {one_device "MKS ks SLEEP sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25"} \
    "*device line has too few fields: MKS*"
::test::fails "not a device" {one_device "R1 ks SLEEP 10"} "*cannot read the line 'R1 ks SLEEP 10'"
::test::fails "device twice" {one_device "$line\n$line"} "*device MKS appears twice"
::test::fails "no subcircuit" {::gatecap::schematic [file join $cases cells twice twice.cdl] other} "no subcircuit other*"
::test::fails "no .ends" {written ".SUBCKT cell SLEEP\n$line\n"} "*.SUBCKT cell has no .ENDS"
::test::fails "no devices" {written ".SUBCKT cell SLEEP\n.ENDS\n"} "subcircuit cell has no devices"
file delete -force $written
::test::fails "schematic file missing" {::gatecap::hand tt nocell SLEEP} "missing file */cells/nocell/nocell.cdl"

puts "reading the stand-in kit"
set ::env(PDK_ROOT) $standin
set good [::gatecap::kit good]
::test::equal "scale from the models" {dict get $good scale} 1e-6
::test::equal "legacy includes not read" {dict get $good files} \
    {continuous/parameters.spice continuous/global.spice continuous/models.spice}
::test::equal "bin at its lower L edge" {dict get [::gatecap::model $good sky130_fd_pr__nfet_01v8 0.5 0.2] bin} stand_model.2
::test::equal "bin just under that edge" {dict get [::gatecap::model $good sky130_fd_pr__nfet_01v8 0.5 0.1999] bin} stand_model.1
::test::equal "bin at its lower W edge" {dict get [::gatecap::model $good sky130_fd_pr__nfet_01v8 0.42 0.2] bin} stand_model.2
::test::fails "W just under the smallest bin" {::gatecap::model $good sky130_fd_pr__nfet_01v8 0.41 0.2} \
    "no bin of sky130_fd_pr__nfet_01v8 holds W 0.41 L 0.2"
::test::fails "W at the top edge of the last bin" {::gatecap::model $good sky130_fd_pr__nfet_01v8 1.0 0.2} \
    "no bin of sky130_fd_pr__nfet_01v8 holds W 1.0 L 0.2"
::test::near "overlap through the corner's oxide" {dict get [::gatecap::model $good sky130_fd_pr__nfet_01v8 0.5 0.2] cgso} 3e-10 1e-12
::test::fails "device kind not found" {::gatecap::model $good sky130_fd_pr__nfet_01v8_lvt 0.5 0.2} \
    "device kind sky130_fd_pr__nfet_01v8_lvt not found*"

# W 0.5 and L 0.2 um in bin 2: area 3.9 e0 / 4 nm, edges 2 x 0.3 fF/um
set area [expr {3.9 * 8.8541878128e-12 / 4e-9 * 0.5e-6 * 0.2e-6 * 1e15}]
set stand [dict create model sky130_fd_pr__nfet_01v8 w 0.5 l 0.2 m 1]
::test::near "area part" {dict get [::gatecap::part $good $stand] area} $area 1e-9
::test::near "edge part" {dict get [::gatecap::part $good $stand] edges} 0.3 1e-9
::test::near "m of 3 counts three times" {dict get [::gatecap::part $good [dict replace $stand m 3]] area} [expr {3 * $area}] 1e-9
::test::fails "corner not in the library" {::gatecap::kit nocorner} "no corner nocorner in the kit's model library*"
::test::fails "include missing" {::gatecap::kit lost} "missing file */continuous/absent.spice"
::test::fails "oxide garbled" {::gatecap::model [::gatecap::kit garbled] sky130_fd_pr__nfet_01v8 0.5 0.2} \
    "garbled expression {4.1x}*"
::test::fails "two bins hold the size" {::gatecap::model [::gatecap::kit overlap] sky130_fd_pr__nfet_01v8 0.5 0.195} \
    "bins stand_model.1 and stand_model.2 of sky130_fd_pr__nfet_01v8 both hold W 0.5 L 0.195"
::test::equal "overlapping bins below the overlap" {
    dict get [::gatecap::model [::gatecap::kit overlap] sky130_fd_pr__nfet_01v8 0.5 0.1899] bin
} stand_model.1
::test::equal "overlapping bins above the overlap" {
    dict get [::gatecap::model [::gatecap::kit overlap] sky130_fd_pr__nfet_01v8 0.5 0.2] bin
} stand_model.2
::test::fails "parameter not defined" {::gatecap::model [::gatecap::kit undefined] sky130_fd_pr__nfet_01v8 0.5 0.2} \
    "parameter tox_corner is not defined"
::test::fails "no oxide thickness" {::gatecap::model [::gatecap::kit notox] sky130_fd_pr__nfet_01v8 0.5 0.2} \
    "model stand_model.2 of sky130_fd_pr__nfet_01v8 has no toxe"
::test::fails "no scale, so sizes in metres" {::gatecap::model [::gatecap::kit unscaled] sky130_fd_pr__nfet_01v8 0.5 0.2} \
    "no bin of sky130_fd_pr__nfet_01v8 holds W 0.5 L 0.2"
set ::env(PDK_ROOT) [file join $cases nokit]
::test::fails "wrong kit name" {::gatecap::kit tt} "missing file */nokit/sky130A/libs.tech/combined/sky130.lib.spice"
unset ::env(PDK_ROOT)
::test::fails "kit not set" {::gatecap::kit tt} "PDK_ROOT is not set"
set ::env(PDK_ROOT) $kit

puts "reading the kit"
set typical [::gatecap::kit tt]
::test::equal "project corner name" {dict get [::gatecap::kit tt_025C_1v80] corner} tt
::test::equal "section of its own name" {dict get [::gatecap::kit tt_mm] corner} tt_mm
::test::equal "hvt L on a shared bin edge takes the bin above" {
    dict get [::gatecap::model $typical sky130_fd_pr__pfet_01v8_hvt 0.84 0.25] bin
} phighvt_model.38
::test::equal "lvt at its narrowest model" {
    string match nlowvt_model.* [dict get [::gatecap::model $typical sky130_fd_pr__nfet_01v8_lvt 0.42 0.15] bin]
} 1
::test::fails "lvt narrower than any model" {::gatecap::model $typical sky130_fd_pr__nfet_01v8_lvt 0.41 0.15} \
    "no bin of sky130_fd_pr__nfet_01v8_lvt holds W 0.41 L 0.15"

puts "adding up pins"
set ::said {}
set sleep [::gatecap::hand tt twice {SLEEP SLEEP_B CLK}]
set single [::gatecap::part $typical [dict get $twice devices MONE]]
set alone [expr {[dict get $single area] + [dict get $single edges]}]
::test::near "a device with m of 2 counts twice" {
    set double [::gatecap::part $typical [dict get $twice devices MTWO]]
    expr {[dict get $double area] + [dict get $double edges]}
} [expr {2 * $alone}] 1e-12
::test::near "SLEEP is one device and a doubled one" {dict get $sleep SLEEP} [expr {3 * $alone}] 1e-12
::test::near "gate on SLEEP_B not counted on SLEEP" {dict get $sleep SLEEP_B} \
    [expr {[dict get [::gatecap::part $typical [dict get $twice devices MOTHER]] area] \
        + [dict get [::gatecap::part $typical [dict get $twice devices MOTHER]] edges]}] 1e-12
::test::equal "figure printed in fF" {figure $::said gatecap_twice_SLEEP} [format %.4f [expr {3 * $alone}]]
::test::equal "each device printed" {llength [lsearch -all $::said "  M*"]} 4
::test::fails "pin with no gate from the script" {::gatecap::main {tt twice VGND}} "pin VGND of twice drives no gate"
::test::fails "too few arguments" {::gatecap::main {tt twice}} "usage:*"
set ::gatecap::cells [file join $root cells]

# MKS is 0.84 by 0.25 um of hvt PMOS; MSN is 2 x 0.42 by 0.15 and 3 x 0.60 by 0.15 um of NMOS
::test::near "lbd_fbuf_1 SLEEP by hand" {hand tt lbd_fbuf_1 SLEEP} 1.8140 1e-4
::test::near "lbd_fbuf_1 SLEEP_B by hand" {hand tt lbd_fbuf_1 SLEEP_B} 1.4604 1e-4
::test::near "lbd_buf_1 SLEEP by hand" {hand tt lbd_buf_1 SLEEP} 1.8140 1e-4
::test::near "lbd_buf_1 SLEEP_B by hand" {hand tt lbd_buf_1 SLEEP_B} 3.1294 1e-4

puts "reading Liberty"
set deck [slurp deck_tt_025C_1v80.lib]
::test::near "capacitance in fF" {::gatecap::liberty $deck lbd_buf_1 SLEEP_B} 2.637 1e-9
::test::near "femtofarad unit" {
    ::gatecap::liberty [string map {"(1, pf)" "(1, ff)" 0.002637 2.637} $deck] lbd_buf_1 SLEEP_B
} 2.637 1e-9
::test::near "quoted names" {
    ::gatecap::liberty [string map {(lbd_buf_1) (\"lbd_buf_1\") (SLEEP_B) (\"SLEEP_B\")} $deck] lbd_buf_1 SLEEP_B
} 2.637 1e-9
::test::fails "Liberty missing" {
    verdicts [::gatecap::slurp [file join $cases no_such.lib]]
} "missing file */no_such.lib"
::test::fails "cell missing" {::gatecap::liberty $deck lbd_and2_1 SLEEP} "no cell lbd_and2_1 in the Liberty"
::test::fails "pin missing" {::gatecap::liberty $deck lbd_buf_1 CLK} "no pin CLK of lbd_buf_1 in the Liberty"
::test::fails "capacitance missing" {
    ::gatecap::liberty [string map {"capacitance : 0.002637;" ""} $deck] lbd_buf_1 SLEEP_B
} "no capacitance of lbd_buf_1 pin SLEEP_B in the Liberty"
::test::fails "capacitance garbled" {
    ::gatecap::liberty [string map {0.002637 0.00263x} $deck] lbd_buf_1 SLEEP_B
} "capacitance of lbd_buf_1 pin SLEEP_B is {0.00263x}"
::test::fails "capacitance zero" {
    ::gatecap::liberty [string map {0.002637 0} $deck] lbd_buf_1 SLEEP_B
} "capacitance of lbd_buf_1 pin SLEEP_B is {0}"
::test::fails "pin twice" {
    ::gatecap::liberty [string map {(SLEEP) (SLEEP_B)} $deck] lbd_buf_1 SLEEP_B
} "pin SLEEP_B of lbd_buf_1 appears 2 times in the Liberty"
::test::fails "unit missing" {::gatecap::liberty [string map {"capacitive_load_unit (1, pf);" ""} $deck] lbd_buf_1 SLEEP} \
    "no capacitive_load_unit in the Liberty"
::test::fails "unit garbled" {::gatecap::liberty [string map {"(1, pf)" "(1, kf)"} $deck] lbd_buf_1 SLEEP} \
    "garbled Liberty: capacitive_load_unit is (1,kf)"
::test::fails "group never closed" {::gatecap::liberty [string range $deck 0 end-3] lbd_buf_1 SLEEP} \
    "garbled Liberty: group library (gatecap_deck) is never closed"
::test::fails "attribute without semicolon" {
    ::gatecap::liberty [string map {"direction : input;" "direction : input"} $deck] lbd_buf_1 SLEEP
} "garbled Liberty attribute direction"

puts "judging against the hand figure"
::test::equal "just under the band" {::gatecap::judge 1.0 0.599} low
::test::equal "just inside the lower edge" {::gatecap::judge 1.0 0.601} agrees
::test::equal "just inside the upper edge" {::gatecap::judge 1.0 1.199} agrees
::test::equal "just over the band" {::gatecap::judge 1.0 1.201} high
::test::equal "larger hand figure, smaller Liberty" {::gatecap::judge 3.0 1.0} low
::test::equal "smaller hand figure, larger Liberty" {::gatecap::judge 1.0 3.0} high
::test::fails "figure garbled" {::gatecap::judge 1.8 1.4x} "capacitance is {1.4x}"
::test::fails "hand figure zero" {::gatecap::judge 0 1.4} "capacitance is {0}"

puts "comparing with the deck's figures"
::test::equal "deck figures agree with the hand figures" {verdicts $deck} {agrees agrees agrees agrees}
set doubled $deck
set halved $deck
foreach value {0.001418 0.001366 0.001449 0.002637} {
    set doubled [string map [list $value [format %.6f [expr {2 * $value}]]] $doubled]
    set halved [string map [list $value [format %.6f [expr {$value / 2}]]] $halved]
}
::test::equal "doubled figures fail" {verdicts $doubled} {high high high high}
::test::equal "halved figures fail" {verdicts $halved} {low low low low}
set crossed [string map {(SLEEP) (SLEEP_B) (SLEEP_B) (SLEEP)} $deck]
::test::equal "swapped pins of lbd_buf_1 fail" {caught $crossed lbd_buf_1} {1 1}
::test::miss "swapped pins of lbd_fbuf_1 fail" {caught $crossed lbd_fbuf_1} {1 1} \
    "the two sleep pins of lbd_fbuf_1 differ by 4% after extraction, less than the hand figure's own spread"

# Compare the committed typical Liberty, which must exist
set typical_liberty [file join $root lib lbdomino__tt_025C_1v80.lib]
::test::equal "typical Liberty agrees with the hand figures" {
    verdicts [::gatecap::slurp $typical_liberty]
} {agrees agrees agrees agrees}

# Judge the sleep pins of the gates in the same typical Liberty
proc gate_verdicts {text} {
    set result {}
    foreach cell {lbd_and2_1 lbd_black_1} {
        foreach pin {SLEEP SLEEP_B} {
            lappend result [::gatecap::judge [hand tt $cell $pin] [::gatecap::liberty $text $cell $pin]]
        }
    }
    return $result
}
::test::equal "typical Liberty of the gates agrees with the hand figures" {
    gate_verdicts [::gatecap::slurp $typical_liberty]
} {agrees agrees agrees agrees}
::test::near "lbd_black_1 SLEEP by hand, both PMOS sleep devices" {hand tt lbd_black_1 SLEEP} [expr {2 * 1.8140}] 1e-3

puts "writing the deck"
set fbuf [::gatecap::schematic [file join $root cells lbd_fbuf_1 lbd_fbuf_1.cdl] lbd_fbuf_1]
::test::equal "port roles" {::gatecap::roles $fbuf} \
    {CLK CLK A input SLEEP SLEEP SLEEP_B SLEEP_B VGND ground VNB ground VPB supply VPWR supply X output}
::test::equal "typical conditions" {::gatecap::conditions tt_025C_1v80} {tt 1.8 25}
::test::equal "cold conditions" {::gatecap::conditions ff_n40C_1v95} {ff 1.95 -40}
::test::fails "corner garbled" {::gatecap::conditions tt} "corner tt is not of the form tt_025C_1v80"
set instance [dict create cell lbd_fbuf_1 view schematic include run/cell.spice subckt schematic_lbd_fbuf_1 \
    roles [::gatecap::roles $fbuf]]
set written [::gatecap::deck tt_025C_1v80 [list $instance]]
set text [dict get $written text]
::test::equal "deck one thread" {regexp -line {^set num_threads=1$} $text} 1
::test::equal "deck gmin" {regexp -line {^\.option gmin=1e-15$} $text} 1
::test::equal "deck kit models at tt" {regexp -line "^\\.lib $kit/sky130A/libs.tech/combined/sky130.lib.spice tt\$" $text} 1
::test::equal "deck temperature" {regexp -line {^\.temp 25$} $text} 1
::test::equal "cell awake, A low, X open" {
    regexp -line {^x1 clk low i1_sleep i1_sleep_b 0 0 vpwr vpwr i1_x schematic_lbd_fbuf_1$} $text
} 1
::test::equal "SLEEP rises and falls" {regexp -line {^v1_sleep i1_sleep 0 pwl\(0 0 1.0n 0 1.1n 1.8 3.0n 1.8 3.1n 0\)$} $text} 1
::test::equal "SLEEP_B falls and rises" {regexp -line {^v1_sleep_b i1_sleep_b 0 pwl\(0 1.8 5.0n 1.8 5.1n 0 7.0n 0 7.1n 1.8\)$} $text} 1
::test::equal "rise window" {regexp -line {^meas tran q1_sleep_rise integ i\(v1_sleep\) from=0.5n to=2.5n$} $text} 1
::test::equal "fall window of SLEEP_B" {regexp -line {^meas tran q1_sleep_b_fall integ i\(v1_sleep_b\) from=4.5n to=6.5n$} $text} 1
::test::equal "run past the last window" {regexp -line {^tran 0.001n 9n$} $text} 1

puts "reading charges"
set probes [dict get $written probes]
set log "q1_sleep_rise = -2.7e-15\nq1_sleep_fall = 2.7e-15\nq1_sleep_b_fall = 1.8e-15\nq1_sleep_b_rise = -1.8e-15\n"
::test::near "charge over swing" {dict get [::gatecap::figures $log $probes 1.8] 1 SLEEP rise} 1.5 1e-9
::test::near "returned charge" {dict get [::gatecap::figures $log $probes 1.8] 1 SLEEP_B fall} 1.0 1e-9
::test::fails "charge missing" {::gatecap::figures [string map {q1_sleep_b_rise q1_other} $log] $probes 1.8} \
    "no q1_sleep_b_rise in the simulator output"
::test::fails "charge garbled" {::gatecap::figures [string map {-2.7e-15 -2.7e-l5} $log] $probes 1.8} \
    "q1_sleep_rise is {-2.7e-l5}"
::test::fails "charge against its sense" {::gatecap::figures [string map {-2.7e-15 2.7e-15} $log] $probes 1.8} \
    "q1_sleep_rise is 2.7e-15 C, against its sense"
set scratch [file join $root build test_gatecap [pid]]
file delete -force $scratch
file mkdir $scratch
set ::gatecap::ngspice [list tclsh [file join $cases ngspice.tcl] charges]
::test::near "figures through a stand-in simulator" {
    dict get [::gatecap::measure $scratch tt_025C_1v80 lbd_fbuf_1 schematic] lbd_fbuf_1 schematic SLEEP
} 1.5 1e-9
set ::gatecap::ngspice [list tclsh [file join $cases ngspice.tcl] error]
::test::fails "simulator error line" {::gatecap::measure $scratch tt_025C_1v80 lbd_fbuf_1 schematic} \
    "ngspice reported: Error: no such vector*"
set ::gatecap::ngspice [list tclsh [file join $cases ngspice.tcl] crash]
::test::fails "simulator crash" {::gatecap::measure $scratch tt_025C_1v80 lbd_fbuf_1 schematic} "ngspice failed*"
set ::gatecap::ngspice no-such-ngspice
::test::fails "simulator missing" {::gatecap::measure $scratch tt_025C_1v80 lbd_fbuf_1 schematic} "ngspice failed*"
set ::gatecap::extracted [file join $cases no_such_folder]
::test::fails "extracted netlist missing" {::gatecap::measure $scratch tt_025C_1v80 lbd_fbuf_1 extracted} \
    "missing file */no_such_folder/lbd_fbuf_1.spice"

puts "simulating the schematic in ngspice"
set ::gatecap::ngspice ngspice
set measured [::gatecap::measure $scratch tt_025C_1v80 lbd_fbuf_1 schematic]
set log [::gatecap::slurp [file join $scratch gatecap_tt_025C_1v80.log]]
set edges [dict get [::gatecap::figures $log [list {1 SLEEP v1_sleep}] 1.8] 1 SLEEP]
::test::near "rise and fall draw the same charge" {dict get $edges fall} [dict get $edges rise] 0.01

# The gate alone draws 0.66 of the hand figure here, because the PMOS is off for part of the swing.
::test::equal "schematic gate below the hand figure, within the band" {
    set figure [dict get $measured lbd_fbuf_1 schematic SLEEP]
    list [expr {$figure < [hand tt lbd_fbuf_1 SLEEP]}] [::gatecap::judge [hand tt lbd_fbuf_1 SLEEP] $figure]
} {1 agrees}

if {$::test::failed == 0} {
    file delete -force $scratch
}
::test::finish gatecap
