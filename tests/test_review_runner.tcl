# Review deck runner tests

set root [file normalize [file dirname [info script]]/..]
source $root/tests/harness.tcl
set cases $root/tests/cases/review
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lbd_runner_[pid]]

# Run the runner on one deck, giving its exit status and FAIL lines
proc run_deck {args} {
    global root scratch
    set status [catch {exec $root/benches/review/run $scratch {*}$args 2>@1} output]
    return [list $status [lmap line [split $output \n] {
        if {![string match "*FAIL*" $line]} continue
        string trim $line
    }]]
}

puts "review runner: written decks"
::test::equal "a deck that prints a number passes" {run_deck $cases/fine.sp} {0 {}}
::test::equal "its figure is kept" {
    set file [open $scratch/fine.figures]
    string trim [read $file][close $file]
} {level = 1.5}
::test::equal "a failed measurement fails" {lindex [run_deck $cases/failed_measure.sp] 0} 1
::test::equal "a word as a figure fails" {lindex [lindex [run_deck $cases/text_figure.sp] 1] 0} {FAIL  unparsed figure: level = high}
::test::equal "no figure fails" {run_deck $cases/silent.sp} {1 {{FAIL  no figures printed}}}
::test::equal "a missing deck fails" {lindex [run_deck $cases/none.sp] 0} 1
::test::equal "a missing kit fails" {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch/nokit
    set result [run_deck $cases/fine.sp]
    set ::env(PDK_ROOT) $saved
    set result
} [list 1 [list "FAIL  missing $scratch/nokit/sky130A/libs.tech/combined/sky130.lib.spice"]]

file delete -force $scratch
::test::finish review_runner
