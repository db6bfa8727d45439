# CI time on two cores

set root [file normalize [file dirname [info script]]/..]
source $root/tests/harness.tcl
source $root/scripts/projection.tcl
set cases $root/tests/cases/projection

puts "projection: dealing jobs to cores"
::test::equal "longest first, either order" {
    list [::projection::makespan {3.0 5.0 4.0} 2] [::projection::makespan {5.0 4.0 3.0} 2]
} {7.0 7.0}
::test::equal "five equal sessions take three rounds" {::projection::makespan {1.0 1.0 1.0 1.0 1.0} 2} 3.0
::test::equal "one core adds them up" {::projection::makespan {2.0 3.0} 1} 5.0

puts "projection: step records"
::test::equal "four steps" {llength [::projection::steps $cases/steps.tsv]} 4
::test::fails "missing record" {::projection::steps $cases/none.tsv} "no step record *"
::test::fails "empty record" {::projection::steps $cases/empty.tsv} "the step record * is empty"
::test::fails "line short of its CPU time" {::projection::steps $cases/short.tsv} "garbled step record: unit tests\t48.0"
::test::fails "negative wall time" {::projection::steps $cases/negative.tsv} "garbled step record: unit tests\t-1.0\t2.0"

puts "projection: session profiles"
::test::equal "session and cells" {::projection::profile $cases/tt.txt} {session 293.0 cells {lbd_fbuf_1 15.3 lbd_black_1 209.9}}
::test::fails "profile with no session" {::projection::profile $cases/nosession.txt} "profile * gives no session or no cell"
::test::fails "missing profile" {::projection::profile $cases/nocorner.txt} "no session profile *nocorner.txt"

puts "projection: the report"
# Check one projection against the sums worked out here: dealt longest first,
# the sessions of 324, 296, 293, 292 and 285 s load the two cores with
# 324 + 292 = 616 s and 296 + 293 + 285 = 874 s, more than half of the step's
# 1500 CPU seconds, so the step counts 874 s (14.6 min); the others count their
# wall time or half their CPU time, 30 + 48 + 300 s, for 1252 s in all.
set profiles [lmap corner {tt ss ff sf fs} {file join $cases $corner.txt}]
set report [exec tclsh $root/scripts/projection.tcl $cases/steps.tsv {*}$profiles]
::test::equal "characterisation takes the longest core" {
    regexp -line {^  characterisation +5\.5 min wall +25\.0 min CPU +14\.6 min on 2 cores$} $report
} 1
::test::equal "whole run printed" {regexp -line {^  whole run +10\.8 min wall +36\.0 min CPU +20\.9 min on 2 cores$} $report} 1
# The two cells take 5 x 15.3 s and 5 x 209.9 s, 1126 s in all, so ten cells
# at their mean take 5630 s
::test::equal "ten cells at the mean of two" {
    regexp -line {^  10 cells at the mean per cell: 93\.8 CPU min$} $report
} 1
::test::equal "a run with no characterisation step says so" {
    catch {exec tclsh $root/scripts/projection.tcl $cases/short.tsv} message
    string match "*garbled step record*" $message
} 1

::test::finish projection
