# Schematic reader and design rules of the cells

namespace eval ::lbd::cdl {
    # Device roles by instance name, with the model each must use
    variable roles {
        MPRE  sky130_fd_pr__pfet_01v8_hvt
        MKS   sky130_fd_pr__pfet_01v8_hvt
        MKEEP sky130_fd_pr__pfet_01v8_hvt
        MEVAL sky130_fd_pr__nfet_01v8_lvt
        MFOOT sky130_fd_pr__nfet_01v8_lvt
        MUP   sky130_fd_pr__pfet_01v8
        MDN   sky130_fd_pr__nfet_01v8
        MSN   sky130_fd_pr__nfet_01v8
    }

    # Pin order of the kit: inputs, supplies and bias, outputs
    variable inputs {CLK A B C A1 A2 B1 GH PH GL PL SLEEP SLEEP_B}
    variable supplies {VGND VNB VPB VPWR}
    variable outputs {X G P}
}

# Read the first subcircuit of a CDL file as {name ports devices}
proc ::lbd::cdl::read {path} {
    set file [open $path]
    set text [::read $file]
    close $file
    regsub -all {\n\+} $text " " text
    set name ""
    set ports {}
    set devices {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT"} {
            if {$name ne ""} {
                error "$path holds a second .SUBCKT before .ENDS"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ENDS"} {
            set ended 1
            break
        } elseif {[string match M* $first] && $name ne ""} {
            if {[llength $words] < 6 || [string first = [join [lrange $words 0 5]]] >= 0} {
                error "$path: device line has too few fields: $line"
            }
            lassign $words instance drain gate source bulk model
            if {[dict exists $devices $instance]} {
                error "$path: device $instance appears twice"
            }
            set sizes {}
            foreach word [lrange $words 6 end] {
                if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                    error "$path: cannot read '$word' on the line of $instance"
                }
                set key [string tolower $key]
                if {$key ni {w l m ad as pd ps}} {
                    error "$path: $instance has an unknown parameter '$word'"
                }
                dict set sizes $key $value
            }
            dict set devices $instance [dict merge [dict create drain $drain gate $gate source $source bulk $bulk model $model] \
                [sizes $path $instance $sizes]]
        } elseif {$name ne ""} {
            error "$path: cannot read the line '$line'"
        }
    }
    if {$name eq ""} {
        error "$path has no .SUBCKT"
    }
    if {!$ended} {
        error "$path: .SUBCKT $name has no .ENDS"
    }
    return [list $name $ports $devices]
}

# Check a device line's W, L, finger count and junctions, giving them as a dict
#
# scale names a parameter that junctions may be multiplied by, as {0.12*junctions},
# in a deck that can switch them off; a schematic gives plain values.
proc ::lbd::cdl::sizes {path instance sizes {scale ""}} {
    foreach key {w l} {
        if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]
                || [dict get $sizes $key] <= 0} {
            error "$path: $instance has no positive [string toupper $key]"
        }
    }

    # Take the finger count, one finger when the line gives none
    set fingers [expr {[dict exists $sizes m] ? [dict get $sizes m] : 1}]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$path: $instance has no whole finger count m"
    }

    # Take the junctions of each finger, where the line gives them
    set junctions {}
    foreach key {ad as pd ps} {
        if {![dict exists $sizes $key]} {
            continue
        }
        set value [dict get $sizes $key]
        set number $value
        if {$scale ne ""} {
            regexp "^\\{(\\S+)\\*$scale\\}\$" $value -> number
        }
        if {![string is double -strict $number] || $number < 0} {
            set what [expr {$scale eq "" ? "not a length or area" : "not a number times $scale"}]
            error "$path: $instance has [string toupper $key] '$value', $what"
        }
        dict set junctions $key $number
    }
    return [dict create w [dict get $sizes w] l [dict get $sizes l] m $fingers junctions $junctions]
}

# Check the port order against the kit's rule
proc ::lbd::cdl::check_ports {ports} {
    variable inputs
    variable supplies
    variable outputs
    set last -1
    foreach port $ports {
        if {[set index [lsearch -exact $inputs $port]] >= 0} {
            set rank $index
        } elseif {[set index [lsearch -exact $supplies $port]] >= 0} {
            set rank [expr {100 + $index}]
        } elseif {[set index [lsearch -exact $outputs $port]] >= 0} {
            set rank [expr {200 + $index}]
        } else {
            error "port $port is not a pin of the library"
        }
        if {$rank <= $last} {
            error "ports '$ports' are not in the order inputs, VGND VNB VPB VPWR, outputs"
        }
        set last $rank
    }
    foreach supply $supplies {
        if {$supply ni $ports} {
            error "the supply or bias pin $supply is missing"
        }
    }
    return ok
}

# Check every device against its role's model and the architecture's size rules
proc ::lbd::cdl::check_devices {devices} {
    variable roles
    foreach {instance device} $devices {
        regsub {_[A-Za-z0-9]+$} $instance "" role
        if {![dict exists $roles $role]} {
            error "device $instance has no known role"
        }
        set model [dict get $device model]
        if {$model ne [dict get $roles $role]} {
            error "device $instance is a $model, and its role takes [dict get $roles $role]"
        }
        set width [dict get $device w]
        set length [dict get $device l]
        if {$role eq "MKEEP" && $width < 0.84 - 1e-9} {
            error "keeper $instance is $width um wide, under 0.84 um"
        }
        if {$role eq "MPRE" && $length < 0.25 - 1e-9} {
            error "precharge device $instance has L $length, under 0.25 um"
        }
        if {$model eq "sky130_fd_pr__nfet_01v8_lvt" && $width < 0.42 - 1e-9} {
            error "evaluate device $instance is $width um wide, under 0.42 um"
        }
        if {$model eq "sky130_fd_pr__pfet_01v8_lvt" && $length < 0.35 - 1e-9} {
            error "lvt pfet $instance has L $length, under 0.35 um"
        }
    }
    return ok
}

# Nets that a cell's layout description labels as inner nodes
proc ::lbd::cdl::labelled_nodes {path} {
    set file [open $path]
    set text [::read $file]
    close $file
    set nets {}
    foreach {match net} [regexp -all -inline -line {^\s*lbd::node\s+(\S+)\s} $text] {
        lappend nets $net
    }
    return [lsort -unique $nets]
}

# Nets of a schematic that benches probe: dynamic nodes and keeper supplies
proc ::lbd::cdl::probed_nets {devices} {
    set nets {}
    foreach {instance device} $devices {
        foreach terminal {drain source} {
            set net [dict get $device $terminal]
            if {[regexp {^(dyn|ks)(_\w+)?$} $net] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [lsort $nets]
}
