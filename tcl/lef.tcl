# LEF pin reader

namespace eval ::lef {
    variable directions {INPUT OUTPUT {OUTPUT TRISTATE} INOUT FEEDTHRU}
    variable uses {SIGNAL ANALOG POWER GROUND CLOCK}
    variable supplies {VPWR VGND VPB VNB}
}

# Read the DIRECTION and USE of every pin, as a dict of macro, pin and {direction use}
#
# Lines outside PIN blocks are passed over, except MACRO and END. Inside a pin, every
# line must be a statement ended by ";", a PORT block or the pin's END, and DIRECTION
# and USE must be known words given once. A pin without one of them reads "".
proc ::lef::pins {path} {
    variable directions
    variable uses
    if {![file isfile $path]} {
        error "missing LEF $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file

    set macros {}
    set macro ""
    set pin ""
    set port 0
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {[^\s;]+|;} [regsub {#.*} $line ""]]
        if {![llength $words]} {
            continue
        }
        set where "$path line $number"
        set first [lindex $words 0]

        # Find the next macro, then the next pin or the macro's END
        if {$macro eq ""} {
            if {$first eq "MACRO"} {
                if {[llength $words] != 2} {
                    error "$where: unparsed MACRO line '[string trim $line]'"
                }
                set macro [lindex $words 1]
                if {[dict exists $macros $macro]} {
                    error "$where: macro $macro is given twice"
                }
                dict set macros $macro {}
            }
            continue
        }
        if {$pin eq ""} {
            if {$first eq "PIN"} {
                if {[llength $words] != 2} {
                    error "$where: unparsed PIN line '[string trim $line]'"
                }
                set pin [lindex $words 1]
                if {[dict exists $macros $macro $pin]} {
                    error "$where: pin $pin of $macro is given twice"
                }
                set fields [dict create direction "" use ""]
            } elseif {$first eq "END" && [lindex $words 1] eq $macro} {
                set macro ""
            }
            continue
        }

        # Skip port geometry inside a pin
        if {$port} {
            if {$words eq "END"} {
                set port 0
            }
            continue
        }
        if {$words eq "PORT"} {
            set port 1
            continue
        }
        if {$first eq "END"} {
            if {$words ne [list END $pin]} {
                error "$where: pin $pin of $macro ends with '[string trim $line]'"
            }
            dict set macros $macro $pin $fields
            set pin ""
            continue
        }
        if {[lindex $words end] ne ";"} {
            error "$where: unparsed line '[string trim $line]' in pin $pin of $macro"
        }

        # Keep DIRECTION and USE, each given once
        set key [string tolower $first]
        if {$key ni {direction use}} {
            continue
        }
        set value [join [lrange $words 1 end-1]]
        if {[dict get $fields $key] ne ""} {
            error "$where: $first of pin $pin of $macro is given twice"
        }
        set known [expr {$key eq "direction" ? $directions : $uses}]
        if {$value ni $known} {
            error "$where: $first of pin $pin of $macro is '$value', not one of [join $known {, }]"
        }
        dict set fields $key $value
    }

    # Refuse a file cut short or holding no macro
    if {$pin ne ""} {
        error "$path ends inside pin $pin of $macro"
    }
    if {$macro ne ""} {
        error "$path ends inside macro $macro"
    }
    if {![dict size $macros]} {
        error "$path holds no MACRO"
    }
    return $macros
}

# DIRECTION and USE of each supply and bias pin in the kit's LEF, as a dict of pin and {direction use}
#
# Every kit macro that has the pin must give it the same DIRECTION and USE.
proc ::lef::kit_supplies {path} {
    variable supplies
    set macros [::lef::pins $path]
    set result {}
    foreach pin $supplies {
        set seen ""
        dict for {macro pins} $macros {
            if {![dict exists $pins $pin]} {
                continue
            }
            set fields [dict get $pins $pin]
            if {[dict get $fields direction] eq "" || [dict get $fields use] eq ""} {
                error "$pin of kit macro $macro has no DIRECTION or no USE in $path"
            }
            if {$seen eq ""} {
                set seen $macro
                dict set result $pin $fields
            } elseif {$fields ne [dict get $result $pin]} {
                error "kit macros $seen and $macro disagree on $pin: [dict get $result $pin] and $fields"
            }
        }
        if {$seen eq ""} {
            error "no kit macro in $path has a pin $pin"
        }
    }
    return $result
}

# Check that every macro of a LEF gives each supply and bias pin the kit's DIRECTION and USE
proc ::lef::check_supplies {path kit} {
    set problems {}
    dict for {macro pins} [::lef::pins $path] {
        dict for {pin wanted} $kit {
            if {![dict exists $pins $pin]} {
                lappend problems "$macro has no pin $pin"
                continue
            }
            foreach key {direction use} {
                set value [dict get $pins $pin $key]
                if {$value ne [dict get $wanted $key]} {
                    if {$value eq ""} {
                        set value none
                    }
                    lappend problems "$pin of $macro has [string toupper $key] $value, the kit's is [dict get $wanted $key]"
                }
            }
        }
    }
    if {[llength $problems]} {
        error "$path: [join $problems {; }]"
    }
    return ok
}
