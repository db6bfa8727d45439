# ngspice runner for the bench scripts

namespace eval ::spice {}

# Run ngspice in batch on a deck, write its output to a log and return it.
# The start-up file keeps the sign-off's hsa mode but drops its ng_nomodcheck,
# because that lets a size in a broken model bin (pfet_01v8_hvt W 0.42, L 0.4
# to 0.6 at ss) run on.
proc ::spice::run {ngspice deck log} {
    set folder [file join [file dirname $deck] spiceinit]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset num_threads=1"
    close $handle
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    set failed [catch {exec {*}$ngspice -b $deck >& $log} message]
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    if {$failed} {
        error "ngspice failed on $deck: $message"
    }

    # Read the log and stop on any error that ngspice printed
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[regexp -line {^\s*(Error|Fatal).*$} $output line]} {
        error "ngspice reported: $line"
    }
    return $output
}
