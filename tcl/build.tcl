# Magic batch build of one cell

set root [file normalize [file dirname [info script]]/..]
set cell $::env(CELL)
set folder [file normalize [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "$root/build"}]]

# Load the procedures and the cell's description
source $root/tcl/template.tcl
source $root/tcl/draw.tcl
puts "layout: drawing $cell"
source $root/cells/$cell/layout.tcl

# Report Magic's own rule count for the designer
if {[info exists ::env(DRC_REPORT)]} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "layout: $cell has $count Magic DRC errors"
    foreach {why boxes} [drc listall why] {
        foreach one $boxes {
            puts "  $why: [lmap value $one {format %.3f [expr {$value * 0.005}]}]"
        }
    }
}
quit -noprompt
