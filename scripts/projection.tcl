# CI time on two cores

namespace eval ::projection {
    variable cores 2
    variable cells_planned 10
}

# Read a whole file, naming what is missing
proc ::projection::slurp {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Read the step records as {name wall cpu}, in seconds
proc ::projection::steps {path} {
    set text [slurp $path "step record"]
    set steps {}
    foreach line [split [string trimright $text \n] \n] {
        set fields [split $line \t]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 2]]
                || [lindex $fields 1] < 0 || [lindex $fields 2] < 0} {
            error "garbled step record: $line"
        }
        lappend steps $fields
    }
    if {![llength $steps]} {
        error "the step record $path is empty"
    }
    return $steps
}

# Read one corner's characterisation profile: the session's CPU seconds and each cell's
proc ::projection::profile {path} {
    set text [slurp $path "session profile"]
    set session ""
    set cells {}
    foreach line [split $text \n] {
        if {[regexp {^char: \S+: session\s+([0-9.]+) s wall\s+([0-9.]+) s CPU$} $line -> wall cpu]} {
            set session $cpu
        } elseif {[regexp {^char: \S+: cell\s+(\S+)\s+([0-9.]+) s wall\s+([0-9.]+) s CPU$} $line -> cell wall cpu]} {
            dict set cells $cell $cpu
        }
    }
    if {$session eq "" || ![dict size $cells]} {
        error "profile $path gives no session or no cell"
    }
    return [dict create session $session cells $cells]
}

# Longest load of jobs dealt, longest first, each to the least loaded core
proc ::projection::makespan {jobs cores} {
    set loads [lrepeat $cores 0.0]
    foreach job [lsort -real -decreasing $jobs] {
        set least 0
        for {set index 1} {$index < $cores} {incr index} {
            if {[lindex $loads $index] < [lindex $loads $least]} {
                set least $index
            }
        }
        lset loads $least [expr {[lindex $loads $least] + $job}]
    }
    return [tcl::mathfunc::max {*}$loads]
}

# Print the projection of the steps and of characterisation
proc ::projection::report {record profiles} {
    variable cores
    variable cells_planned
    set sessions {}
    set per_cell {}
    foreach path $profiles {
        set profile [profile $path]
        lappend sessions [dict get $profile session]
        dict for {cell cpu} [dict get $profile cells] {
            dict set per_cell $cell [expr {([dict exists $per_cell $cell] ? [dict get $per_cell $cell] : 0) + $cpu}]
        }
    }
    puts "== projection of this run on $cores cores"
    set wall_total 0.0
    set cpu_total 0.0
    set projected_total 0.0
    set found 0
    foreach step [steps $record] {
        lassign $step name wall cpu
        set projected [expr {max($wall, $cpu / $cores)}]
        if {$name eq "characterisation"} {
            set found 1
            if {[llength $sessions]} {
                set projected [expr {max($projected, [makespan $sessions $cores])}]
            } else {
                puts "  note: no session profiles, so characterisation is projected from its step alone"
            }
        }
        puts [format "  %-26s %6.1f min wall %6.1f min CPU %6.1f min on %d cores" $name [expr {$wall / 60}] [expr {$cpu / 60}] [expr {$projected / 60}] $cores]
        set wall_total [expr {$wall_total + $wall}]
        set cpu_total [expr {$cpu_total + $cpu}]
        set projected_total [expr {$projected_total + $projected}]
    }
    if {[llength $sessions] && !$found} {
        error "session profiles but no characterisation step"
    }
    puts [format "  %-26s %6.1f min wall %6.1f min CPU %6.1f min on %d cores" "whole run" [expr {$wall_total / 60}] [expr {$cpu_total / 60}] [expr {$projected_total / 60}] $cores]
    if {[llength $sessions]} {
        set count [dict size $per_cell]
        set sum [tcl::mathop::+ {*}[dict values $per_cell]]
        puts "== characterisation at [llength $sessions] corners: [format %.1f [expr {$sum / 60}]] CPU min for $count cells"
        dict for {cell cpu} $per_cell {
            puts [format "  %-14s %5.1f CPU min" $cell [expr {$cpu / 60}]]
        }
        puts [format "  %d cells at the mean per cell: %.1f CPU min" $cells_planned [expr {$sum / $count * $cells_planned / 60}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::projection::report [lindex $::argv 0] [lrange $::argv 1 end]} message]} {
        puts stderr "projection: $message"
        exit 1
    }
}
