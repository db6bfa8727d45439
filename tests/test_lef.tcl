# LEF supply and bias pin tests

set root [file normalize [file dirname [info script]]/..]
source $root/tests/harness.tcl
source $root/tcl/lef.tcl
set cases $root/tests/cases/lef

# Fail at once without the kit, whose LEF gives the expected pins
if {![info exists ::env(PDK_ROOT)]} {
    ::test::report "kit LEF" 0 "PDK_ROOT is not set"
    ::test::finish lef
}
set kit_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

puts "lef: pin reader"
::test::equal "pins of a good abstract" {dict get [::lef::pins $cases/good.lef] cell_a} \
    {A {direction INPUT use SIGNAL} VGND {direction INOUT use GROUND} VNB {direction INOUT use GROUND} VPB {direction INOUT use POWER} VPWR {direction INOUT use POWER}}
::test::equal "a pin with no DIRECTION reads empty" {dict get [::lef::pins $cases/no_direction.lef] cell_a VPWR} {direction {} use POWER}
::test::equal "both macros of a file" {dict keys [::lef::pins $cases/two_macros.lef]} {cell_a cell_b}
::test::fails "missing file" {::lef::pins $cases/none.lef} "missing LEF *none.lef"
::test::fails "a DIRECTION with no semicolon" {::lef::pins $cases/garbled.lef} "*line 43: unparsed line 'DIRECTION INOUT' in pin VPWR of cell_a"
::test::fails "a USE of an unknown word" {::lef::pins $cases/unknown_use.lef} "*USE of pin VGND of cell_a is 'PWR', not one of*"
::test::fails "a DIRECTION given twice" {::lef::pins $cases/twice.lef} "*DIRECTION of pin VPWR of cell_a is given twice"
::test::fails "a pin closed with another's name" {::lef::pins $cases/wrong_end.lef} "*pin VPWR of cell_a ends with 'END VGND'"
::test::fails "a file cut off inside a pin" {::lef::pins $cases/unclosed.lef} "*ends inside pin VPB of cell_a"
::test::fails "a file with no macro" {::lef::pins $cases/no_macro.lef} "*holds no MACRO"

puts "lef: the kit's supply and bias pins"
::test::equal "a kit whose tap cell has no bias pins" {::lef::kit_supplies $cases/kit_small.lef} \
    {VPWR {direction INOUT use POWER} VGND {direction INOUT use GROUND} VPB {direction INOUT use POWER} VNB {direction INOUT use GROUND}}
::test::fails "kit macros that disagree" {::lef::kit_supplies $cases/kit_disagree.lef} \
    "kit macros cell_a and cell_b disagree on VPB: *INOUT* and *INPUT*"
::test::fails "kit macros that disagree, in the other order" {::lef::kit_supplies $cases/kit_disagree_reversed.lef} \
    "kit macros cell_b and cell_a disagree on VPB: *INPUT* and *INOUT*"
::test::fails "a kit with no VNB" {::lef::kit_supplies $cases/missing_pin.lef} "no kit macro in * has a pin VNB"
::test::fails "a kit pin with no DIRECTION" {::lef::kit_supplies $cases/no_direction.lef} "VPWR of kit macro cell_a has no DIRECTION or no USE*"
puts "lef: reading the kit's LEF"
set kit [::lef::kit_supplies $kit_lef]
::test::equal "the kit gives a pin of each name" {lsort [dict keys $kit]} {VGND VNB VPB VPWR}

puts "lef: check against the kit"
::test::equal "a good abstract" {::lef::check_supplies $cases/good.lef $kit} ok
::test::fails "VPWR with no DIRECTION" {::lef::check_supplies $cases/no_direction.lef $kit} \
    "*VPWR of cell_a has DIRECTION none, the kit's is [dict get $kit VPWR direction]"
::test::fails "VPWR as an input" {::lef::check_supplies $cases/input_power.lef $kit} \
    "*VPWR of cell_a has DIRECTION INPUT, the kit's is [dict get $kit VPWR direction]"
::test::fails "VGND with power use" {::lef::check_supplies $cases/ground_power.lef $kit} \
    "*VGND of cell_a has USE POWER, the kit's is [dict get $kit VGND use]"
::test::fails "VPB and VNB with each other's use" {::lef::check_supplies $cases/bias_swapped.lef $kit} \
    "*VPB of cell_a has USE GROUND, *; VNB of cell_a has USE POWER, *"
::test::fails "no VNB pin" {::lef::check_supplies $cases/missing_pin.lef $kit} "*cell_a has no pin VNB"
::test::fails "the second of two macros" {::lef::check_supplies $cases/two_macros.lef $kit} \
    "*: VPWR of cell_b has DIRECTION none, *"
::test::fails "a garbled abstract" {::lef::check_supplies $cases/garbled.lef $kit} "*unparsed line*"

puts "lef: committed abstracts"
set cells [lsort [lmap path [glob -nocomplain -directory $root/cells */layout.tcl] {file tail [file dirname $path]}]]
::test::equal "cells are found" {expr {[llength $cells] > 0}} 1
::test::equal "every cell has a committed LEF" {
    lsort [lmap path [glob -nocomplain -directory $root/lef *.lef] {file rootname [file tail $path]}]
} $cells
foreach cell $cells {
    ::test::equal "$cell gives supply and bias pins the kit's DIRECTION and USE" {::lef::check_supplies $root/lef/$cell.lef $kit} ok
}

::test::finish lef
