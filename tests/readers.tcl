# Readers of built views and hand decks

source [file join [file dirname [file dirname [file normalize [info script]]]] benches kit.tcl]

# Read a text file
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Give one table of a Liberty file: its two indexes and its rows over the first
proc table {path cell output related type kind} {
    set library [::kit::library $path]
    set pin [::kit::pin [::kit::cell $library $cell] $cell $output]

    # Find the one timing or internal_power group of the related pin
    set found {}
    if {$type eq "power"} {
        set groups [::kit::find $pin group internal_power]
    } else {
        set groups [::kit::find $pin group timing]
    }
    foreach group $groups {
        set body [lindex $group 3]
        if {[::kit::attribute $body related_pin $cell] ne $related} {
            continue
        }
        if {$type ne "power" && [::kit::attribute $body timing_type $cell] ne $type} {
            continue
        }
        lappend found $body
    }
    if {[llength $found] != 1} {
        error "[llength $found] groups of $cell $related to $output ($type) in $path"
    }
    set tables [::kit::find [lindex $found 0] group $kind]
    if {[llength $tables] != 1} {
        error "[llength $tables] $kind tables in $cell $related to $output ($type)"
    }
    set body [lindex $tables 0 3]

    # Read the indexes and the rows
    set what "$kind of $cell $related to $output"
    set result [dict create]
    foreach key {index_1 index_2} {
        set lists [::kit::find $body complex $key]
        dict set result $key [::kit::numbers [lindex $lists 0 2 0] $what]
    }
    set rows {}
    foreach row [lindex [::kit::find $body complex values] 0 2] {
        lappend rows [::kit::numbers $row $what]
    }
    dict set result values $rows
    return $result
}

# Give the entry of a table at one grid point
proc entry {table first second} {
    set row [lsearch -exact -real [dict get $table index_1] $first]
    set column [lsearch -exact -real [dict get $table index_2] $second]
    if {$row < 0 || $column < 0} {
        error "$first and $second is not a grid point"
    }
    return [lindex [dict get $table values] $row $column]
}

# Read the figures a hand deck printed, each exactly once
proc figures {text names} {
    set result {}
    foreach name $names {
        set found [regexp -all -line -inline "^$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            error "the deck printed $name [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![::kit::number $value]} {
            error "garbled figure $name = $value"
        }
        dict set result $name $value
    }
    return $result
}
