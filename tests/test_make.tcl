# Makefile tests

set root [file normalize [file dirname [info script]]/..]
source $root/tests/harness.tcl

# Stop at once when a make test run below has come back to these tests, which
# happens when the Makefile no longer takes its unit step from UNIT
if {[info exists ::env(ROWDOMINO_TEST_MAKE)]} {
    ::test::report "make test runs the stand-in unit step" 0 "tests/run ran inside make test"
    ::test::finish make
}
set ::env(ROWDOMINO_TEST_MAKE) 1

set cases $root/tests/cases/make
set scratch [file join $root build test_make [pid]]
file delete -force $scratch
file mkdir $scratch

# Keep the caller's make settings out of every run, so that a run under
# `make test` sees only the variables given here
foreach name {CELL CELLS LAYOUT BUILD SIGNOFF UNIT MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}

# Run make in the repository and return its exit status, output and errors
proc make_run {args} {
    global root scratch
    set status 0

    # Keep the step records of these runs out of the record of the run that called the tests
    set record [expr {[info exists ::env(STEP_RECORD)] ? $::env(STEP_RECORD) : ""}]
    unset -nocomplain ::env(STEP_RECORD)
    set failed [catch {exec make --no-print-directory -C $root {*}$args > $scratch/stdout 2> $scratch/stderr} message options]
    if {$record ne ""} {
        set ::env(STEP_RECORD) $record
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "make did not run: $message"
        }
        set status [lindex $code 2]
    }
    set result [dict create status $status]
    foreach stream {stdout stderr} {
        set file [open $scratch/$stream]
        dict set result $stream [string trimright [read $file] \n]
        close $file
    }
    return $result
}

# Give whether make failed and the line of its errors that names the cause
proc make_error {args} {
    set result [make_run {*}$args]
    set line [lindex [regexp -inline -line {\*\*\* .*$} [dict get $result stderr]] 0]
    list [expr {[dict get $result status] != 0}] $line
}

# List the views of one cell left in a build folder
proc views_left {folder cell} {
    lsort [glob -nocomplain -directory $folder mag/$cell.mag gds/$cell.gds lef/$cell.lef]
}

puts "make: process kit"
::test::equal "the machine's kit is accepted" {dict get [make_run -n pending] status} 0
file mkdir $scratch/nokit
::test::equal "a kit folder without sky130A" {make_error -n PDK_ROOT=$scratch/nokit} \
    [list 1 "*** PDK_ROOT is $scratch/nokit, which holds no sky130A folder: point it at the folder that holds sky130A.  Stop."]
close [open $scratch/nokit/sky130A w]
::test::equal "a file named sky130A is not a kit" {make_error -n PDK_ROOT=$scratch/nokit} \
    [list 1 "*** PDK_ROOT is $scratch/nokit, which holds no sky130A folder: point it at the folder that holds sky130A.  Stop."]
set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
unset -nocomplain ::env(PDK_ROOT)
::test::equal "PDK_ROOT unset" {make_error -n} \
    {1 {*** PDK_ROOT is not set: point it at the folder that holds sky130A.  Stop.}}
if {$kit ne ""} {
    set ::env(PDK_ROOT) $kit
}

puts "make: cell names"
::test::equal "a known cell" {
    regexp {CELL=lbd_buf_1 } [dict get [make_run -n gds CELL=lbd_buf_1 BUILD=$scratch/names] stdout]
} 1
::test::equal "two known cells" {
    regexp -all {CELL=lbd_\w+ } [dict get [make_run -n gds "CELL=lbd_fbuf_1 lbd_buf_1" BUILD=$scratch/names] stdout]
} 2
::test::equal "an unknown cell lists the cells" {make_error -n gds CELL=nokit} \
    {1 {*** no cell named nokit: CELL must be one of lbd_fbuf_1 lbd_buf_1 lbd_and2_1 lbd_black_1.  Stop.}}
::test::equal "a name one letter short" {make_error -n gds CELL=lbd_fbuf_} \
    {1 {*** no cell named lbd_fbuf_: CELL must be one of lbd_fbuf_1 lbd_buf_1 lbd_and2_1 lbd_black_1.  Stop.}}
::test::equal "an unknown cell after a known one" {make_error -n gds "CELL=lbd_fbuf_1 nokit"} \
    {1 {*** no cell named nokit: CELL must be one of lbd_fbuf_1 lbd_buf_1 lbd_and2_1 lbd_black_1.  Stop.}}
::test::equal "an unknown cell before a known one" {make_error -n gds "CELL=nokit lbd_buf_1"} \
    {1 {*** no cell named nokit: CELL must be one of lbd_fbuf_1 lbd_buf_1 lbd_and2_1 lbd_black_1.  Stop.}}

puts "make: layout builds"
::test::equal "a good build passes" {dict get [make_run gds CELL=lbd_fbuf_1 BUILD=$scratch/good] status} 0
::test::equal "and writes every view" {views_left $scratch/good lbd_fbuf_1} \
    [list $scratch/good/gds/lbd_fbuf_1.gds $scratch/good/lef/lbd_fbuf_1.lef $scratch/good/mag/lbd_fbuf_1.mag]
::test::equal "a failure after Magic wrote the views fails make" {
    set late [make_run gds CELL=lbd_fbuf_1 BUILD=$scratch/late LAYOUT=$cases/late_error.tcl]
    list [expr {[dict get $late status] != 0}] [regexp -inline -line {^layout: FAILED .*$} [dict get $late stdout]]
} {1 {{layout: FAILED failing after the views are written}}}
::test::equal "and leaves no view behind" {views_left $scratch/late lbd_fbuf_1} {}
::test::equal "its log is kept" {file exists $scratch/late/logs/lbd_fbuf_1.layout.log} 1

# Leave stale views dated 1970, so that make rebuilds the cell
foreach view {mag/lbd_buf_1.mag gds/lbd_buf_1.gds lef/lbd_buf_1.lef} {
    file mkdir [file dirname $scratch/early/$view]
    close [open $scratch/early/$view w]
    file mtime $scratch/early/$view 1
}
::test::equal "a failure before Magic writes fails make" {
    dict get [make_run gds CELL=lbd_buf_1 BUILD=$scratch/early LAYOUT=$root/tests/cases/layout/narrow_keeper.tcl] status
} 2
::test::equal "and leaves none of the stale views" {views_left $scratch/early lbd_buf_1} {}
::test::equal "a port command that Magic refuses fails make" {
    set refused [make_run gds CELL=lbd_fbuf_1 BUILD=$scratch/refused LAYOUT=$root/tests/cases/layout/label_under_rail.tcl]
    list [dict get $refused status] [regexp -inline -line {^layout: FAILED .*$} [dict get $refused stdout]]
} {2 {{layout: FAILED Magic refused a port command for pin VPWR of lbd_fbuf_1, which reads index '', class '' and use '' instead of 5, bidirectional and power: no other label may lie under the pin's box}}}
::test::equal "and leaves no view" {views_left $scratch/refused lbd_fbuf_1} {}
::test::equal "a failed recipe still deletes its target" {
    regexp -line {^\.DELETE_ON_ERROR:} [dict get [make_run -p -n pending] stdout]
} 1

puts "make: verdict of make test"
set file [open $root/signoff/pending]
set rows [lsearch -all -inline -regexp [split [read $file] \n] {^\s*[^#\s]}]
close $file

# Run make test on the stand-in sign-off and give whether it failed, the line
# before the last and the last line
proc verdict {args} {
    global scratch cases
    set result [make_run test CELLS= UNIT=true VIEW_TESTS=true BUILD=$scratch/verdict "SIGNOFF=$args"]
    set lines [split [dict get $result stdout] \n]
    list [expr {[dict get $result status] != 0}] [lindex $lines end-1] [lindex $lines end]
}
set last [lindex $rows end]
::test::equal "OPEN with exit 0 passes and ends the screen" {verdict bash $cases/signoff.sh OPEN 0} \
    [list 0 $last {SIGNOFF OPEN x}]
::test::equal "PASS with exit 0 passes" {verdict bash $cases/signoff.sh PASS 0} [list 0 $last {SIGNOFF PASS x}]
::test::equal "FAIL with exit 1 fails" {verdict bash $cases/signoff.sh FAIL 1} [list 1 $last {SIGNOFF FAIL x}]
::test::equal "FAIL with exit 0 fails" {verdict bash $cases/signoff.sh FAIL 0} [list 1 $last {SIGNOFF FAIL x}]
::test::equal "OPEN with exit 1 fails" {verdict bash $cases/signoff.sh OPEN 1} [list 1 $last {SIGNOFF OPEN x}]
::test::equal "PARTIAL fails" {verdict bash $cases/signoff.sh PARTIAL 0} [list 1 $last {SIGNOFF PARTIAL x}]
::test::equal "no verdict line fails" {lrange [verdict bash $cases/signoff.sh none 0] 0 1} [list 1 $last]
::test::equal "no verdict line is said last" {lindex [verdict bash $cases/signoff.sh none 0] 2} \
    {no SIGNOFF verdict: the last line of the sign-off was 'stand-in sign-off: run signoff/lbdomino.toml'}
::test::equal "a missing sign-off command fails" {verdict $scratch/nokit/signoff} \
    [list 1 $last {no SIGNOFF verdict: the last line of the sign-off was ''}]
::test::equal "a garbled step record fails" {
    set record $scratch/garbled_steps.tsv
    set handle [open $record w]
    puts $handle "unit tests\tforty\t1.0"
    close $handle
    set result [make_run test CELLS= UNIT=true VIEW_TESTS=true BUILD=$scratch/verdict STEP_RECORD=$record \
        "SIGNOFF=bash $cases/signoff.sh OPEN 0"]
    list [dict get $result status] [regexp {projection: garbled step record: unit tests\tforty\t1.0} [dict get $result stderr]]
} {2 1}
::test::equal "the caller's step record is left alone" {
    set record $scratch/caller_steps.tsv
    set handle [open $record w]
    puts $handle "packages\t6.0\t5.0"
    close $handle
    set ::env(STEP_RECORD) $record
    make_run test CELLS= UNIT=true VIEW_TESTS=true BUILD=$scratch/verdict "SIGNOFF=bash $cases/signoff.sh OPEN 0"
    unset ::env(STEP_RECORD)
    set handle [open $record]
    set text [read $handle]
    close $handle
    set text
} "packages\t6.0\t5.0\n"
::test::equal "the verdict is printed twice" {
    set result [make_run test CELLS= UNIT=true VIEW_TESTS=true BUILD=$scratch/verdict "SIGNOFF=bash $cases/signoff.sh OPEN 0"]
    llength [lsearch -all [split [dict get $result stdout] \n] {SIGNOFF OPEN x}]
} 2

file delete -force $scratch
::test::finish make
