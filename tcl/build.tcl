# Magic batch build of one cell

set root [file normalize [file dirname [info script]]/..]

# Draw the cell and write its views, leaving Magic with an error status on any failure
if {[catch {
    set cell $::env(CELL)
    set folder [file normalize [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "$root/build"}]]
    source $root/tcl/template.tcl
    source $root/tcl/draw.tcl
    puts "layout: drawing $cell"
    set layout [expr {[info exists ::env(LAYOUT)] ? $::env(LAYOUT) : "$root/cells/$cell/layout.tcl"}]
    source $layout
    foreach view [list mag/$cell.mag gds/$cell.gds lef/$cell.lef] {
        if {![file exists $folder/$view]} {
            error "Magic did not write $folder/$view"
        }
    }
    puts "layout: wrote $cell"

    # Print Magic's own rule findings while drawing; the sign-off judges DRC
    if {[info exists ::env(DRC_REPORT)]} {
        drc style drc(full)
        select top cell
        drc check
        drc catchup
        foreach {why boxes} [drc listall why] {
            foreach one $boxes {
                puts "drc: $why: [lmap value $one {format %.3f [expr {$value * 0.005}]}]"
            }
        }
    }
} message]} {
    puts stderr "layout: FAILED $message"
    exit 1
}
quit -noprompt
