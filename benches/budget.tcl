# Sleep leakage budget

namespace eval ::budget {
    variable fraction 0.1
    variable minimum 3.0
    variable ngspice ngspice
    variable rails {VPWR 1 VPB 1 VGND 0 VNB 0}
    variable controls {CLK 1 SLEEP 1 SLEEP_B 0}
}

# Print one progress or result line
proc ::budget::say {text} {
    puts $text
}

# Join continuation lines and drop comments
proc ::budget::lines {text} {
    set result {}
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "unparsed line: continuation with nothing before it: $raw"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    return $result
}

# Tell whether a value is one finite number
proc ::budget::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Read a size parameter as a plain positive number
proc ::budget::size {params key line} {
    if {![dict exists $params $key]} {
        error "unparsed line: no $key in: $line"
    }
    set value [dict get $params $key]
    if {![number $value] || $value <= 0} {
        error "unparsed line: $key is {$value} in: $line"
    }
    return $value
}

# Follow resistor joins to one net name
proc ::budget::root {aliases net} {
    while {[dict exists $aliases $net]} {
        set net [dict get $aliases $net]
    }
    return $net
}

# Read the ports and MOS devices of one subcircuit
proc ::budget::parse {text cell} {
    set inside 0
    set found 0
    set ports {}
    set devices {}
    set aliases {}

    foreach line [lines $text] {
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # skip other subcircuits
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "subcircuit $cell is defined twice"
                }
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }

        switch -- [string index $first 0] {
            c {
                # capacitors carry no DC current
            }
            r {
                # resistor pieces of one net carry picoamps, so join them
                if {[llength $words] < 4} {
                    error "unparsed line: $line"
                }
                set one [root $aliases [lindex $words 1]]
                set two [root $aliases [lindex $words 2]]
                if {$one ne $two} {
                    # keep a port's name, else the name without a piece suffix
                    if {$two in $ports || ($one ni $ports && [string match *__* $one])} {
                        dict set aliases $one $two
                    } else {
                        dict set aliases $two $one
                    }
                }
            }
            m - x {
                if {[llength $words] < 6} {
                    error "unparsed line: $line"
                }
                set model [lindex $words 5]
                if {![regexp {^sky130_fd_pr__(nfet|pfet)_\S+$} $model -> kind]} {
                    error "unparsed line: unknown device model $model in: $line"
                }
                set params {}
                foreach word [lrange $words 6 end] {
                    if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                        error "unparsed line: parameter {$word} in: $line"
                    }
                    dict set params [string tolower $key] $value
                }
                dict set devices [lindex $words 0] [dict create \
                    kind $kind model $model nodes [lrange $words 1 4] \
                    params [lrange $words 6 end] \
                    w [size $params w $line] l [size $params l $line]]
            }
            default {
                error "unparsed line: $line"
            }
        }
    }

    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    if {[dict size $devices] == 0} {
        error "subcircuit $cell has no devices"
    }

    # rename the resistor-joined nets
    dict for {name device} $devices {
        set nodes {}
        foreach net [dict get $device nodes] {
            lappend nodes [root $aliases $net]
        }
        dict set devices $name nodes $nodes
    }
    return [dict create ports $ports devices $devices]
}

# Give the far end of a device's channel
proc ::budget::across {device net} {
    lassign [dict get $device nodes] drain gate source
    if {$drain eq $net} {
        return $source
    }
    return $drain
}

# List the devices whose channel touches a net
proc ::budget::touching {devices net} {
    set result {}
    dict for {name device} $devices {
        lassign [dict get $device nodes] drain gate source
        if {$drain eq $net || $source eq $net} {
            lappend result $name
        }
    }
    return $result
}

# Sort the devices on a dynamic node into leakage branches
proc ::budget::branches {netlist node} {
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    if {[llength [touching $devices $node]] == 0} {
        error "no device on node $node"
    }

    # collect the pull-down network down to VGND
    set down {}
    set queue [list $node]
    set seen [list $node]
    set grounded 0
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        foreach name [touching $devices $net] {
            set device [dict get $devices $name]
            if {[dict get $device kind] ne "nfet"} {
                if {$net ne $node} {
                    error "net $net of the pull-down of $node also has $name"
                }
                continue
            }
            if {$name in $down} {
                continue
            }
            lappend down $name
            set far [across $device $net]
            if {$far eq "VGND"} {
                set grounded 1
            } elseif {$far eq $node} {
                error "device $name has both ends on $node"
            } elseif {$far in $ports} {
                error "the pull-down of $node reaches port $far through $name"
            } elseif {$far ni $seen} {
                lappend seen $far
                lappend queue $far
            }
        }
    }
    if {[llength $down] == 0} {
        error "no pull-down on node $node"
    }
    if {!$grounded} {
        error "the pull-down of $node does not reach VGND"
    }

    # trace each pull-up to VPWR
    set up {}
    foreach name [touching $devices $node] {
        set device [dict get $devices $name]
        if {[dict get $device kind] ne "pfet"} {
            continue
        }
        set far [across $device $node]
        if {$far eq "VPWR"} {
            lappend up [dict create devices [list $name] through {} joined {}]
            continue
        }
        if {$far in $ports} {
            error "the pull-up $name of $node ends on port $far"
        }

        # Keep the series device (the keeper) in the branch, taken as on, because its drain
        # junction on the node leaks as much as a channel does once the layout gives it an area.
        set supplies {}
        foreach other [touching $devices $far] {
            if {$other eq $name} {
                continue
            }
            set next [dict get $devices $other]
            if {[dict get $next kind] ne "pfet" || [across $next $far] ne "VPWR"} {
                error "cannot trace the pull-up $name of $node through net $far"
            }
            lappend supplies $other
        }
        if {[llength $supplies] == 0} {
            error "the pull-up $name of $node ends on net $far"
        }
        foreach other $supplies {
            lappend up [dict create devices [list $other $name] through $name joined {}]
        }
    }
    if {[llength $up] == 0} {
        error "no pull-up on node $node"
    }
    return [dict create node $node down $down up $up]
}

# Give the end-state level of a net as a share of VDD
proc ::budget::level {netlist net} {
    variable rails
    variable controls
    if {[dict exists $rails $net]} {
        return [dict get $rails $net]
    }
    if {[dict exists $controls $net]} {
        return [dict get $controls $net]
    }
    if {$net in [dict get $netlist ports]} {
        # data inputs are low, which leaves the evaluate path off
        return 0
    }
    return {}
}

# Write one branch with its own net names
proc ::budget::branch_lines {netlist prefix names driven joined} {
    set devices [dict get $netlist devices]
    set result {}
    foreach name $names {
        set device [dict get $devices $name]
        set mapped {}
        foreach role {drain gate source bulk} net [dict get $device nodes] {
            if {$net eq $driven || ($joined ne "" && $net eq $joined)} {
                if {$role eq "gate"} {
                    error "the gate of $name is on the biased net $net"
                }
                lappend mapped ${prefix}_node
                continue
            }
            set share [level $netlist $net]
            if {$share eq ""} {
                if {$role eq "gate"} {
                    error "the gate of $name is on internal net $net"
                }
                lappend mapped ${prefix}_$net
            } elseif {$share == 0} {
                lappend mapped 0
            } else {
                lappend mapped high
            }
        }
        lappend result "x${prefix}_$name [join $mapped] [dict get $device model] [join [dict get $device params]]"
    }
    return $result
}

# Write the DC deck that biases every branch on its own
proc ::budget::deck {netlist nodes header vdd} {
    variable fraction
    set text [list "Sleep leakage budget" ".include $header" ".option gmin=1e-15" "vhigh high 0 $vdd"]
    set probes {}
    set index 0

    foreach node $nodes {
        set found [branches $netlist $node]
        set groups [list [list down [dict get $found down] {}]]
        foreach branch [dict get $found up] {
            lappend groups [list up [dict get $branch devices] [dict get $branch joined]]
        }
        foreach group $groups {
            lassign $group sense names joined
            incr index
            set prefix b$index
            lappend text "* $sense $node [join $names]"
            lappend text "v$prefix ${prefix}_node 0 [expr {$fraction * $vdd}]"
            lappend text {*}[branch_lines $netlist $prefix $names $node $joined]
            lappend probes [list $prefix $node $sense $names]
        }
    }

    lappend text .control "set num_threads=1" op
    foreach probe $probes {
        set prefix [lindex $probe 0]
        lappend text "let $prefix = i(v$prefix)" "print $prefix"
    }
    lappend text .endc .end
    return [dict create text "[join $text \n]\n" probes $probes]
}

# Read the branch currents from the simulator output
proc ::budget::currents {output probes} {
    set result {}
    foreach probe $probes {
        lassign $probe prefix node sense names
        if {![regexp -line "^\\s*$prefix\\s*=\\s*(\\S+)\\s*$" $output -> value]} {
            error "no current for branch $prefix ($sense $node [join $names]) in the simulator output"
        }
        if {![number $value]} {
            error "current of branch $prefix is {$value}"
        }

        # a pull-up feeds the biased net and a pull-down drains it
        set amps [expr {$sense eq "up" ? $value : -$value}]
        if {$amps <= 0} {
            error "branch $prefix ($sense $node [join $names]) carries $value A, against its sense"
        }
        lappend result [list $node $sense $names $amps]
    }
    return $result
}

# Divide each node's pull-down leakage by the sum of its pull-ups
proc ::budget::ratios {currents} {
    set down {}
    set up {}
    foreach current $currents {
        lassign $current node sense names amps
        if {$sense ni {down up}} {
            error "branch of $node has sense {$sense}"
        }
        if {![number $amps] || $amps <= 0} {
            error "leakage of $sense $node is {$amps}"
        }
        if {![dict exists [set $sense] $node]} {
            dict set $sense $node 0.0
        }
        dict set $sense $node [expr {[dict get [set $sense] $node] + $amps}]
    }

    set result {}
    foreach node [lsort -unique [concat [dict keys $down] [dict keys $up]]] {
        if {![dict exists $down $node] || ![dict exists $up $node]} {
            error "node $node lacks a pull-down or a pull-up current"
        }
        set sink [dict get $down $node]
        set source [dict get $up $node]
        dict set result $node [list $sink $source [expr {$sink / $source}]]
    }
    return $result
}

# Pick the least ratio over the nodes
proc ::budget::least {ratios} {
    if {[dict size $ratios] == 0} {
        error "no ratio to judge"
    }
    set result {}
    dict for {node entry} $ratios {
        set ratio [lindex $entry 2]
        if {$result eq "" || $ratio < $result} {
            set result $ratio
        }
    }
    return $result
}

# Judge a ratio against the budget
proc ::budget::verdict {ratio} {
    variable minimum
    if {![number $ratio]} {
        error "ratio is {$ratio}"
    }
    if {$ratio >= $minimum} {
        return holds
    }
    return short
}

# Read an environment variable that must be set
proc ::budget::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Run the simulator on a deck and return its output
proc ::budget::simulate {deck log} {
    variable ngspice

    # Give ngspice a start-up file that keeps the sign-off's hsa mode but drops its ng_nomodcheck,
    # because that lets a size in a broken model bin (pfet_01v8_hvt W 0.42, L 0.4 to 0.6 at ss) run on.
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

    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[regexp -line {^\s*(Error|Fatal).*$} $output line]} {
        error "ngspice reported: $line"
    }
    return $output
}

# Measure one cell under signoff
proc ::budget::main {arguments} {
    variable fraction
    variable minimum
    if {[llength $arguments] < 1} {
        error "usage: budget.tcl CELL ?NODE ...?"
    }
    set cell [lindex $arguments 0]
    set nodes [lrange $arguments 1 end]
    if {[llength $nodes] == 0} {
        set nodes dyn
    }
    set vdd [setting SIGNOFF_VDD]
    if {![number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is {$vdd}"
    }
    set header [setting SIGNOFF_HEADER]
    set folder [setting SIGNOFF_DIR]
    set path [setting SIGNOFF_NETLIST]

    # read the cell
    set handle [open $path]
    set netlist [parse [read $handle] $cell]
    close $handle
    say "budget of $cell at [setting SIGNOFF_CORNER], [setting SIGNOFF_TEMP] C"

    # write and run the deck
    set deck [deck $netlist $nodes $header $vdd]
    set name [file join $folder budget_$cell.sp]
    set handle [open $name w]
    puts -nonewline $handle [dict get $deck text]
    close $handle
    say "running ngspice on [file tail $name]"
    set output [simulate $name [file join $folder budget_$cell.log]]

    # report each branch
    set currents [currents $output [dict get $deck probes]]
    set devices [dict get $netlist devices]
    foreach current $currents {
        lassign $current node sense names amps
        set sizes {}
        foreach device $names {
            lappend sizes "$device W [dict get $devices $device w] L [dict get $devices $device l]"
        }
        say [format "  %s %s at %.3g V: %.4g pA through %s" $sense $node \
            [expr {$fraction * $vdd}] [expr {$amps * 1e12}] [join $sizes ", "]]
    }

    # report the ratios and the cell's figure
    set ratios [ratios $currents]
    dict for {node entry} $ratios {
        lassign $entry down up ratio
        say [format "  node %s: ratio %.3f, %s (at least %g)" $node $ratio [verdict $ratio] $minimum]
    }
    if {[dict size $ratios] == 1} {
        lassign [lindex [dict values $ratios] 0] down up
        say [format "leak_down_%s = %.4g" $cell [expr {$down * 1e12}]]
        say [format "leak_up_%s = %.4g" $cell [expr {$up * 1e12}]]
    }
    say [format "budget_%s = %.3f" $cell [least $ratios]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::budget::main $::argv} message]} {
        puts stderr "budget: $message"
        exit 1
    }
}
