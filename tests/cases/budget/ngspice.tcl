# Stand-in simulator for the budget tests
lassign $argv mode

# Print a trip point and the on and off branches with their biases
proc emit {trip on off} {
    puts "t1_cross            =  $trip\nt1 = $trip"
    set index 0
    foreach bias [list $trip 0.18] currents [list $on $off] {
        foreach current $currents {
            incr index
            puts "b$index = $current\nb${index}_bias = $bias"
        }
    }
}

set on {-9.6e-11 8e-12 4e-12}
set off {-1.2e-11 2e-12 1e-12}
switch -- $mode {
    ratios {
        emit 0.85 $on $off
    }
    under_on {
        emit 0.85 {-2.99e-12 6e-13 4e-13} $off
    }
    at_on {
        emit 0.85 {-3e-12 6e-13 4e-13} $off
    }
    under_off {
        emit 0.85 $on {-2.99e-12 6e-13 4e-13}
    }
    at_off {
        emit 0.85 $on {-3e-12 6e-13 4e-13}
    }
    notrip {
        puts "Error: measure  t1_cross  when : out of interval"
    }
    fatal {
        puts "Fatal error: detected during BSIM4v5.5.0 parameter checking for"
        emit 0.85 $on $off
    }
    crash {
        puts "segmentation fault"
        exit 1
    }
    init {
        set handle [open [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]
        puts [read $handle]
        close $handle
        emit 0.85 $on $off
    }
}
