# Schematic rules of every cell

set root [file normalize [file dirname [info script]]/..]
source $root/tests/harness.tcl
source $root/tcl/cdl.tcl
set cases $root/tests/cases/schematics

# Run every rule on one schematic
proc check_schematic {path} {
    lassign [::lbd::cdl::read $path] name ports devices
    ::lbd::cdl::check_ports $ports
    ::lbd::cdl::check_devices $devices
}

puts "schematics: the rules on written cases"
::test::equal "a good footed buffer" {check_schematic $cases/good.cdl} ok
::test::equal "continuation lines are joined" {dict get [lindex [::lbd::cdl::read $cases/good.cdl] 2] MKEEP l} 0.5
::test::fails "keeper just under 0.84 um" {check_schematic $cases/narrow_keeper.cdl} "*keeper MKEEP is 0.835 um wide*"
::test::fails "CLK after A" {check_schematic $cases/swapped_ports.cdl} "*not in the order*"
::test::fails "VNB missing" {check_schematic $cases/no_bias.cdl} "*VNB is missing*"
::test::fails "garbled width" {check_schematic $cases/garbled.cdl} "*MEVAL has no positive W*"
::test::fails "garbled source area" {check_schematic $cases/garbled_junction.cdl} "*MKS has AS '0,24', not a length or area*"
::test::fails "no .ENDS" {check_schematic $cases/no_ends.cdl} "*has no .ENDS*"
::test::fails "plain nfet as evaluate device" {check_schematic $cases/plain_eval.cdl} "*MEVAL is a sky130_fd_pr__nfet_01v8,*"
::test::fails "precharge L just under 0.25 um" {check_schematic $cases/short_precharge.cdl} "*under 0.25 um*"
::test::fails "missing schematic" {check_schematic $cases/none.cdl} "*no such file*"
::test::equal "probed nets of a buffer" {::lbd::cdl::probed_nets [lindex [::lbd::cdl::read $cases/good.cdl] 2]} {dyn ks}

puts "schematics: every cell"
set cells [lsort [glob -nocomplain -tails -directory $root/cells *]]
::test::equal "cells exist" {expr {[llength $cells] > 0}} 1
foreach cell $cells {
    set path $root/cells/$cell/$cell.cdl
    ::test::equal "$cell: name, ports and devices" {
        lassign [::lbd::cdl::read $path] name ports devices
        list $name [check_schematic $path]
    } [list $cell ok]
    ::test::equal "$cell: every dynamic and keeper supply node is labelled" {
        set wanted [::lbd::cdl::probed_nets [lindex [::lbd::cdl::read $path] 2]]
        set labelled [::lbd::cdl::labelled_nodes $root/cells/$cell/layout.tcl]
        lmap net $wanted { expr {$net in $labelled ? [continue] : $net} }
    } {}
}

::test::finish schematics
