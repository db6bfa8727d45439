# Stand-in simulator for the budget tests
lassign $argv mode
switch -- $mode {
    ratio4 {
        puts "b1 = -1.2e-11\nb2 = 2e-12\nb3 = 1e-12"
    }
    under {
        puts "b1 = -2.99e-12\nb2 = 6e-13\nb3 = 4e-13"
    }
    over {
        puts "b1 = -3.01e-12\nb2 = 6e-13\nb3 = 4e-13"
    }
    fatal {
        puts "Fatal error: detected during BSIM4v5.5.0 parameter checking for\nb1 = -1e-11"
    }
    crash {
        puts "segmentation fault"
        exit 1
    }
    init {
        set handle [open [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]
        puts [read $handle]
        close $handle
        puts "b1 = -1.2e-11\nb2 = 2e-12\nb3 = 1e-12"
    }
}
