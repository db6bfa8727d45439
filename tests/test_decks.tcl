# Simulator settings of every deck

set root [file normalize [file dirname [info script]]/..]
source $root/tests/harness.tcl
source $root/tcl/deckcheck.tcl
set cases $root/tests/cases/decks

puts "decks: the settings check on written cases"
::test::equal "deck with both settings" {::lbd::deck::missing $cases/good.sp} {}
::test::equal "commented gmin does not count" {::lbd::deck::missing $cases/no_gmin.sp} {{no gmin option}}
::test::equal "default gmin on a continuation line" {::lbd::deck::missing $cases/default_gmin.sp} {{gmin is 1e-12, not 1e-15}}
::test::equal "two threads" {::lbd::deck::missing $cases/two_threads.sp} {{num_threads is 2, not 1}}
::test::equal "commented thread setting does not count" {::lbd::deck::missing $cases/no_threads.sp} {{no num_threads setting}}
::test::equal "garbled gmin" {::lbd::deck::missing $cases/garbled_gmin.sp} {{gmin is 1e-1x5, not 1e-15}}
::test::fails "missing deck" {::lbd::deck::missing $cases/none.sp} "*no such file*"

puts "decks: every deck under benches/"
set decks [lsort [concat [glob -nocomplain $root/benches/*.sp] [glob -nocomplain $root/benches/*/*.sp]]]
::test::equal "benches hold decks" {expr {[llength $decks] > 0}} 1
foreach deck $decks {
    ::test::equal "[file tail [file dirname $deck]]/[file tail $deck]" {::lbd::deck::missing $deck} {}
}

::test::finish decks
