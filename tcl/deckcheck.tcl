# Simulator settings of a deck

namespace eval ::lbd::deck {}

# Read a deck's active lines, joining continuations and dropping comments
proc ::lbd::deck::lines {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line] || [string match {;*} $line]} {
            continue
        }
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        regsub {\s[;$].*$} $line "" line
        lappend lines [string tolower $line]
    }
    return $lines
}

# List what a deck lacks of the project's settings: gmin of 1e-15 S and one thread
proc ::lbd::deck::missing {path} {
    set gmin ""
    set threads ""
    foreach line [lines $path] {
        if {[regexp {^\.options?\s.*\mgmin\s*=\s*(\S+)} $line -> value]} {
            set gmin $value
        }
        if {[regexp {^set\s+num_threads\s*=\s*(\S+)} $line -> value]} {
            set threads $value
        }
    }
    set problems {}
    if {$gmin eq ""} {
        lappend problems "no gmin option"
    } elseif {![string is double -strict $gmin] || abs($gmin - 1e-15) > 1e-18} {
        lappend problems "gmin is $gmin, not 1e-15"
    }
    if {$threads eq ""} {
        lappend problems "no num_threads setting"
    } elseif {$threads ne "1"} {
        lappend problems "num_threads is $threads, not 1"
    }
    return $problems
}
