# Unit test harness

namespace eval ::test {
    variable passed 0
    variable failed 0
    variable misses {}
}

# Report one named case
proc ::test::report {name ok detail} {
    if {$ok} {
        incr ::test::passed
        puts "  ok    $name"
    } else {
        incr ::test::failed
        puts "  FAIL  $name: $detail"
    }
}

# Compare a script's result with the expected value
proc ::test::equal {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        report $name 0 "raised: $result"
    } else {
        report $name [expr {$result eq $expected}] "got {$result}, expected {$expected}"
    }
}

# Compare a number within a relative tolerance
proc ::test::near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} result]} {
        report $name 0 "raised: $result"
    } elseif {![string is double -strict $result]} {
        report $name 0 "not a number: $result"
    } else {
        set error [expr {abs($result - $expected)}]
        report $name [expr {$error <= abs($expected) * $tolerance}] "got $result, expected $expected within [expr {$tolerance * 100}]%"
    }
}

# Expect a script to raise an error whose message matches a pattern
proc ::test::fails {name script pattern} {
    if {[catch {uplevel 1 $script} result]} {
        report $name [string match $pattern $result] "message {$result} does not match {$pattern}"
    } else {
        report $name 0 "returned {$result} instead of failing"
    }
}

# Record a known miss that is run but does not fail the suite
proc ::test::miss {name script expected reason} {
    if {[catch {uplevel 1 $script} result]} {
        set result "raised: $result"
    }
    if {$result eq $expected} {
        puts "  ok    $name (listed miss now passes: remove it from the misses)"
        incr ::test::passed
    } else {
        puts "  miss  $name: $reason"
        lappend ::test::misses $name
    }
}

# Print the closing line and set the exit code
proc ::test::finish {suite} {
    puts "totals $suite $::test::passed $::test::failed [llength $::test::misses]"
    exit [expr {$::test::failed > 0}]
}
