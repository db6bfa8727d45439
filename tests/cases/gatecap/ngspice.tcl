# Stand-in simulator for the gate capacitance tests
lassign $argv mode

# Print the charges of one instance's two pins
proc emit {index sleep sleep_b} {
    lassign $sleep rise fall
    puts "q${index}_sleep_rise  =  $rise from=  5.00000e-10 to=  2.50000e-09"
    puts "q${index}_sleep_fall  =  $fall from=  2.50000e-09 to=  4.50000e-09"
    lassign $sleep_b rise fall
    puts "q${index}_sleep_b_fall  =  $fall from=  4.50000e-09 to=  6.50000e-09"
    puts "q${index}_sleep_b_rise  =  $rise from=  6.50000e-09 to=  8.50000e-09"
}

switch -- $mode {
    charges {
        emit 1 {-2.7e-15 2.7e-15} {-1.8e-15 1.8e-15}
    }
    error {
        puts "Error: no such vector i(v1_sleep)"
    }
    crash {
        puts "segmentation fault"
        exit 1
    }
}
