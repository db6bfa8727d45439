# Verilog models with Liberty delays

namespace eval ::verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # set the reference point in ns and pF
    variable transition 0.1
    variable load 0.005

    # map each delay arc's timing_type to the kind of module path it becomes
    variable kinds {
        combinational      level
        combinational_rise level
        combinational_fall level
        rising_edge        posedge
        falling_edge       negedge
    }
}

source [file join $::verilog::root benches kit.tcl]

# Print one progress line
proc ::verilog::say {text} {
    puts $text
}

# Read a text file
proc ::verilog::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# List the module paths of a cell, each {path delays} with delays in ns, rise before fall
proc ::verilog::paths {library cell transition load} {
    variable kinds
    set body [::kit::cell $library $cell]
    set liberty [dict get $library path]

    # convert the reference point to the library's units
    set picoseconds [dict get $library picoseconds]
    set slew [expr {$transition * 1000.0 / $picoseconds}]
    set capacitance [expr {$load * 1000.0 / [dict get $library femtofarads]}]

    # collect the delay tables of every output, by path
    set order {}
    set tables {}
    foreach pin [::kit::find $body group pin] {
        set attributes [lindex $pin 3]
        foreach output [lindex $pin 2] {
            if {[::kit::attribute $attributes direction "pin $output of $cell"] ne "output"} {
                continue
            }
            foreach timing [::kit::find $attributes group timing] {
                set arc [lindex $timing 3]
                set related [::kit::attribute $arc related_pin "a timing group of $cell/$output"]
                set type combinational
                if {[llength [::kit::find $arc simple timing_type]]} {
                    set type [::kit::attribute $arc timing_type "a timing group of $cell/$output"]
                }
                set what "$cell $related to $output ($type)"

                # Refuse state-dependent and non-delay arcs, because one path per input
                # cannot hold them.
                if {[llength [::kit::find $arc simple when]]} {
                    error "$what has a when condition, which the Verilog model cannot carry"
                }
                if {![dict exists $kinds $type]} {
                    error "$what is a timing_type that no Verilog path is written for"
                }
                set kind [dict get $kinds $type]

                # read the rise and fall delays at the reference point
                set found 0
                foreach table {cell_rise cell_fall} {
                    if {![llength [::kit::find $arc group $table]]} {
                        continue
                    }
                    incr found
                    set lookup [::kit::table $library $arc $table $what]
                    if {[catch {::kit::lookup $lookup $slew $capacitance "$table of $what"} value]} {
                        error "$what at $transition ns and $load pF: $value"
                    }
                    set value [expr {$value * $picoseconds / 1000.0}]
                    if {$value <= 0} {
                        error "$table of $what is $value ns at $transition ns and $load pF, not a delay"
                    }
                    foreach input [split $related] {
                        switch -- $kind {
                            level   { set text "$input => $output" }
                            posedge { set text "posedge $input => ($output : $input)" }
                            negedge { set text "negedge $input => ($output : $input)" }
                        }
                        if {[dict exists $tables $text $table]} {
                            error "$table given twice for the path ($text) of $cell"
                        }
                        if {$text ni $order} {
                            lappend order $text
                        }
                        dict set tables $text $table $value
                    }
                }
                if {!$found} {
                    error "$what has neither cell_rise nor cell_fall in $liberty"
                }
            }
        }
    }
    if {![llength $order]} {
        error "$cell has no delay arc in $liberty"
    }

    # give one delay where Liberty gives one edge
    set result {}
    foreach text $order {
        set delays {}
        foreach table {cell_rise cell_fall} {
            if {[dict exists $tables $text $table]} {
                lappend delays [dict get $tables $text $table]
            }
        }
        lappend result [list $text $delays]
    }
    return $result
}

# Read a model's time unit in ns and the decimals its precision allows
proc ::verilog::timescale {model what} {
    set units {s 1e9 ms 1e6 us 1e3 ns 1 ps 1e-3 fs 1e-6}
    if {![regexp {`timescale\s+(1|10|100)\s*([munpf]?s)\s*/\s*(1|10|100)\s*([munpf]?s)} $model -> amount unit step precision]} {
        error "no `timescale in $what"
    }
    set nanoseconds [expr {$amount * [dict get $units $unit]}]
    set resolution [expr {$step * [dict get $units $precision]}]
    if {$resolution > $nanoseconds} {
        error "`timescale precision is coarser than its unit in $what"
    }
    set decimals [expr {round(log10($nanoseconds / $resolution))}]
    return [list $nanoseconds $decimals]
}

# Give the generated model: a line naming its sources, then the model with a specify block
proc ::verilog::model {cell model model_name liberty_name paths transition load} {
    set what $model_name

    # check that the model holds exactly this cell and no delays of its own
    if {[regexp -all {(?w)^\s*module\s} $model] != 1 || ![regexp "(?w)^\\s*module\\s+$cell\\M" $model]} {
        error "$what does not hold exactly one module $cell"
    }
    if {[regexp {(?w)^\s*specify\M} $model]} {
        error "$what already has a specify block"
    }
    if {[regexp -all {(?w)^endmodule\M} $model] != 1} {
        error "$what does not hold exactly one endmodule at the start of a line"
    }
    lassign [timescale $model $what] nanoseconds decimals
    if {![regexp "(?w)^\\s*module\\s+$cell\\s*\\((\[^;\]*)\\);" $model -> ports]} {
        error "no port list of $cell in $what"
    }

    # round each delay to the model's precision
    set lines {}
    foreach path $paths {
        lassign $path text delays
        regexp {^(?:(?:pos|neg)edge )?(\S+) => \(?(\S+)} $text -> input output
        foreach pin [list $input $output] {
            if {![regexp "\\m$pin\\M" $ports]} {
                error "($text) of $cell names $pin, which is not a port of $what"
            }
        }
        set written {}
        foreach delay $delays {
            set value [format %.*f $decimals [expr {$delay / $nanoseconds}]]
            if {$value == 0} {
                error "($text) of $cell rounds to zero in the time unit of $what"
            }
            lappend written $value
        }
        if {[llength $written] == 1} {
            lappend lines "        ($text) = [lindex $written 0];"
        } else {
            lappend lines "        ($text) = ([join $written {, }]);"
        }
    }

    # place the block before endmodule
    set block "    // Take delays from the Liberty at $transition ns input transition and $load pF load\n"
    append block "    specify\n[join $lines \n]\n    endspecify\n\n"
    regexp -indices {(?w)^endmodule\M} $model at
    set start [lindex $at 0]
    set head "// Generated by char/verilog.tcl from $model_name and $liberty_name\n"
    return "$head[string range $model 0 [expr {$start - 1}]]$block[string range $model $start end]"
}

# Write the generated models of cells into a folder
proc ::verilog::generate {liberty folder cells} {
    variable root
    variable transition
    variable load
    if {![llength $cells]} {
        error "no cells given"
    }
    set library [::kit::library $liberty]

    # build every file before writing any, so that a failure leaves the folder as it was
    set texts {}
    foreach cell $cells {
        say "reading $cell"
        set model_name [file join cells $cell model.v]
        set model [read_text [file join $root $model_name] "model file"]
        set paths [paths $library $cell $transition $load]
        dict set texts $cell [model $cell $model $model_name $liberty $paths $transition $load]
    }

    # write each model through a temporary file
    file mkdir $folder
    dict for {cell text} $texts {
        set target [file join $folder $cell.v]
        set handle [open $target.tmp w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $target.tmp $target
        say "wrote $target"
    }
    return [dict keys $texts]
}

# Run from the command line
proc ::verilog::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh char/verilog.tcl LIBERTY OUTDIR CELL..."
    }
    generate [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::verilog::main $::argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
