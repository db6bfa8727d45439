# Sleep leakage budget

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval ::budget {
    variable fraction 0.1
    variable minimum 3.0
    variable step 0.001
    variable tolerance 1e-4
    variable ngspice ngspice
    variable states {on off}
    variable rails {VPWR 1 VPB 1 VGND 0 VNB 0}
    variable asleep {CLK 1 SLEEP 1 SLEEP_B 0}
    variable awake {CLK 1 SLEEP 0 SLEEP_B 1}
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
                set multiplier 1
                if {[dict exists $params m]} {
                    set multiplier [size $params m $line]
                }
                dict set devices [lindex $words 0] [dict create \
                    kind $kind model $model nodes [lrange $words 1 4] \
                    params [lrange $words 6 end] \
                    w [size $params w $line] l [size $params l $line] m $multiplier]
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

# List the devices whose gate is on a net
proc ::budget::gated {devices net} {
    set result {}
    dict for {name device} $devices {
        if {[lindex [dict get $device nodes] 1] eq $net} {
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

    # group the pull-ups into branches to VPWR
    set up {}
    set taken {}
    foreach name [touching $devices $node] {
        set device [dict get $devices $name]
        if {[dict get $device kind] ne "pfet" || $name in $taken} {
            continue
        }
        set far [across $device $node]
        if {$far eq "VPWR"} {
            lappend up [list $name]
            lappend taken $name
            continue
        }
        if {$far eq $node} {
            error "device $name has both ends on $node"
        }
        if {$far in $ports} {
            error "the pull-up $name of $node ends on port $far"
        }

        # Keep every device of the keeper path in one branch, fingers included. The keeper's
        # drain junction on the node leaks as much as a channel once the layout gives it an area.
        set group [list $name]
        set queue [list $far]
        set seen [list $far]
        set supplied 0
        while {[llength $queue] > 0} {
            set queue [lassign $queue net]
            foreach other [touching $devices $net] {
                if {$other in $group} {
                    continue
                }
                set next [dict get $devices $other]
                if {[dict get $next kind] ne "pfet"} {
                    error "cannot trace the pull-up $name of $node through net $net"
                }
                lappend group $other
                set end [across $next $net]
                if {$end eq "VPWR"} {
                    set supplied 1
                } elseif {$end eq $node} {
                    continue
                } elseif {$end in $ports} {
                    error "the pull-up $other of $node ends on port $end"
                } elseif {$end ni $seen} {
                    lappend seen $end
                    lappend queue $end
                }
            }
        }
        if {!$supplied} {
            error "the pull-up $name of $node ends on net $far"
        }
        lappend taken {*}$group
        lappend up $group
    }
    if {[llength $up] == 0} {
        error "no pull-up on node $node"
    }
    return [dict create node $node down $down up $up]
}

# Find the static output that a node drives
proc ::budget::output {netlist node} {
    variable rails
    set devices [dict get $netlist devices]
    set ends {pfet {} nfet {}}
    foreach name [gated $devices $node] {
        set device [dict get $devices $name]
        lassign [dict get $device nodes] drain gate source
        dict lappend ends [dict get $device kind] $drain $source
    }

    # take the net that both a pfet and an nfet on the node drive
    set result {}
    foreach net [lsort -unique [dict get $ends pfet]] {
        if {$net in [dict get $ends nfet] && ![dict exists $rails $net] && $net ne $node} {
            lappend result $net
        }
    }
    if {[llength $result] == 0} {
        error "no inverter on node $node"
    }
    if {[llength $result] > 1} {
        error "node $node drives several outputs: [join $result {, }]"
    }
    return [lindex $result 0]
}

# Collect the static stage on a node with its series sleep devices
proc ::budget::stage {netlist node output} {
    variable rails
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    set names [gated $devices $node]

    # follow the inner nets of the stage out to the rails
    set queue {}
    set seen [list $node $output]
    foreach name $names {
        lappend queue [list $name [lindex [dict get $devices $name nodes] 0]] \
            [list $name [lindex [dict get $devices $name nodes] 2]]
    }
    while {[llength $queue] > 0} {
        set queue [lassign $queue entry]
        lassign $entry from net
        if {$net in $seen || $net in {VPWR VGND}} {
            continue
        }
        if {$net in $ports} {
            error "the static stage of $node reaches port $net through $from"
        }
        lappend seen $net
        foreach other [touching $devices $net] {
            if {$other in $names} {
                continue
            }
            set gate [lindex [dict get $devices $other nodes] 1]
            if {$gate ni $ports || [dict exists $rails $gate]} {
                error "the static stage of $node has $other with its gate on $gate"
            }
            lappend names $other
            lappend queue [list $other [across [dict get $devices $other] $net]]
        }
    }
    return $names
}

# Write copies of devices with their nets mapped
proc ::budget::copies {netlist prefix names mapping controls} {
    variable rails
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    set result {}
    foreach name $names {
        set device [dict get $devices $name]
        set mapped {}
        foreach role {drain gate source bulk} net [dict get $device nodes] {
            if {[dict exists $mapping $net]} {
                lappend mapped [dict get $mapping $net]
                continue
            }
            if {[dict exists $rails $net]} {
                set share [dict get $rails $net]
            } elseif {[dict exists $controls $net]} {
                set share [dict get $controls $net]
            } elseif {$net in $ports} {
                # data inputs are low, which leaves the evaluate path off
                set share 0
            } elseif {$role eq "gate"} {
                error "the gate of $name is on internal net $net"
            } else {
                lappend mapped ${prefix}_$net
                continue
            }
            lappend mapped [expr {$share ? "high" : "0"}]
        }
        lappend result "x${prefix}_$name [join $mapped] [dict get $device model] [join [dict get $device params]]"
    }
    return $result
}

# Write the DC deck that sweeps each static stage and biases every branch on its own
proc ::budget::deck {netlist nodes header vdd} {
    variable fraction
    variable step
    variable states
    variable asleep
    variable awake
    set devices [dict get $netlist devices]

    # find each node's branches and static stage
    set found {}
    foreach node $nodes {
        set paths [branches $netlist $node]
        set output [output $netlist $node]
        dict set found $node [dict merge $paths \
            [dict create output $output stage [stage $netlist $node $output]]]
    }

    set text [list "Sleep leakage budget" ".include $header" ".option gmin=1e-15" \
        "vhigh high 0 $vdd" "vsweep sweep 0 0"]
    set trips {}
    set probes {}

    # Sweep copies of each static stage with its series sleep device awake. In sleep that device
    # cuts the pull-down, so the output rises while the node is still above this trip point. A
    # lower node leaks less down and more up, which keeps the budget at this point on the safe side.
    set index 0
    dict for {node entry} $found {
        incr index
        set output [dict get $entry output]
        lappend text "* static stage of $node: [join [dict get $entry stage]]"
        lappend text {*}[copies $netlist t$index [dict get $entry stage] \
            [dict create $node sweep $output t${index}_out] $awake]
        lappend trips [list t$index $node $output]
    }

    # bias each branch with the output low while the keeper is on, and high once it is off
    set index 0
    foreach state $states {
        dict for {node entry} $found {
            set groups [list [list down [dict get $entry down]]]
            foreach names [dict get $entry up] {
                lappend groups [list up $names]
            }
            set level [expr {$state eq "on" ? 0 : $fraction * $vdd}]
            set output [expr {$state eq "on" ? 0 : "high"}]
            foreach group $groups {
                lassign $group sense names
                foreach name $names {
                    if {[lindex [dict get $devices $name nodes] 1] eq $node} {
                        error "the gate of $name is on the biased net $node"
                    }
                }
                incr index
                set prefix b$index
                lappend text "* $state: $sense $node [join $names]"
                lappend text [format "v%s %s_node 0 %.6g" $prefix $prefix $level]
                lappend text {*}[copies $netlist $prefix $names \
                    [dict create $node ${prefix}_node [dict get $entry output] $output] $asleep]
                lappend probes [list $prefix $node $state $sense $names]
            }
        }
    }

    # measure the trip points, move the on branches there and solve
    lappend text .control "set num_threads=1" "dc vsweep 0 $vdd $step"
    foreach trip $trips {
        lassign $trip prefix node output
        lappend text [format "meas dc %s_cross when v(%s_out)=%.6g cross=1" $prefix $prefix [expr {$vdd / 2.0}]]
        lappend text "let $prefix = ${prefix}_cross" "print $prefix"
    }
    foreach probe $probes {
        lassign $probe prefix node state
        if {$state eq "on"} {
            set trip [lindex $trips [lsearch -index 1 $trips $node] 0]
            lappend text "alter v$prefix dc = \$&$trip"
        }
    }
    lappend text op
    foreach probe $probes {
        set prefix [lindex $probe 0]
        lappend text "let $prefix = i(v$prefix)" "let ${prefix}_bias = v(${prefix}_node)" \
            "print $prefix" "print ${prefix}_bias"
    }
    lappend text .endc .end
    return [dict create text "[join $text \n]\n" trips $trips probes $probes]
}

# Read one number printed under a name, failing where it is missing or garbled
proc ::budget::printed {output name missing garbled} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $output -> value]} {
        error "no $missing in the simulator output"
    }
    if {![number $value]} {
        error "$garbled is {$value}"
    }
    return $value
}

# Read each node's trip point from the simulator output
proc ::budget::trips {output trips vdd} {
    set result {}
    foreach trip $trips {
        lassign $trip prefix node
        set value [printed $output $prefix "trip point for node $node" "trip point of node $node"]
        if {$value <= 0 || $value >= $vdd} {
            error "trip point of node $node is $value V, outside 0 to $vdd V"
        }
        dict set result $node $value
    }
    return $result
}

# Read the branch currents and biases from the simulator output
proc ::budget::currents {output probes biases} {
    variable tolerance
    set result {}
    foreach probe $probes {
        lassign $probe prefix node state sense names
        set label "$prefix ($state: $sense $node [join $names])"
        set value [printed $output $prefix "current for branch $label" "current of branch $prefix"]

        # check that the branch sat where it was meant to
        set volts [printed $output ${prefix}_bias "bias for branch $label" "bias of branch $prefix"]
        set wanted [dict get $biases $state $node]
        if {abs($volts - $wanted) > $tolerance} {
            error "branch $label sits at $volts V, not at $wanted V"
        }

        # a pull-up feeds the biased net and a pull-down drains it
        set amps [expr {$sense eq "up" ? $value : -$value}]
        if {$amps <= 0} {
            error "branch $label carries $value A, against its sense"
        }
        lappend result [list $node $state $sense $names $volts $amps]
    }
    return $result
}

# Divide each node's pull-down leakage by the sum of its pull-ups, in each state
proc ::budget::ratios {currents} {
    variable states
    set sums {}
    foreach current $currents {
        lassign $current node state sense names volts amps
        if {$sense ni {down up}} {
            error "branch of $node has sense {$sense}"
        }
        if {$state ni $states} {
            error "branch of $node has state {$state}"
        }
        if {![number $amps] || $amps <= 0} {
            error "leakage of $sense $node in state $state is {$amps}"
        }
        set sum 0.0
        if {[dict exists $sums $state $node $sense]} {
            set sum [dict get $sums $state $node $sense]
        }
        dict set sums $state $node $sense [expr {$sum + $amps}]
    }

    set result {}
    dict for {state nodes} $sums {
        dict for {node entry} $nodes {
            if {![dict exists $entry down] || ![dict exists $entry up]} {
                error "node $node lacks a pull-down or a pull-up current in state $state"
            }
            set sink [dict get $entry down]
            set source [dict get $entry up]
            dict set result $state $node [list $sink $source [expr {$sink / $source}]]
        }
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
    return [::spice::run $ngspice $deck $log]
}

# Measure one cell under signoff
proc ::budget::main {arguments} {
    variable fraction
    variable minimum
    variable states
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

    # report the trip points
    set trips [trips $output [dict get $deck trips] $vdd]
    set biases {}
    foreach trip [dict get $deck trips] {
        lassign $trip prefix node net
        set volts [dict get $trips $node]
        say [format "  node %s: output %s crosses half VDD with the node at %.4f V" $node $net $volts]
        dict set biases on $node $volts
        dict set biases off $node [expr {$fraction * $vdd}]
    }

    # report each branch
    set currents [currents $output [dict get $deck probes] $biases]
    set devices [dict get $netlist devices]
    foreach current $currents {
        lassign $current node state sense names volts amps
        set sizes {}
        foreach device $names {
            set size "$device W [dict get $devices $device w] L [dict get $devices $device l]"
            if {[dict get $devices $device m] != 1} {
                append size " m [dict get $devices $device m]"
            }
            lappend sizes $size
        }
        say [format "  %s: %s %s at %.4g V: %.4g pA through %s" $state $sense $node \
            $volts [expr {$amps * 1e12}] [join $sizes ", "]]
    }

    # report the ratios
    set ratios [ratios $currents]
    foreach state $states {
        if {![dict exists $ratios $state]} {
            error "no branch was measured in state $state"
        }
        dict for {node entry} [dict get $ratios $state] {
            say [format "  %s, node %s: ratio %.3f, %s (at least %g)" $state $node \
                [lindex $entry 2] [verdict [lindex $entry 2]] $minimum]
        }
    }

    # print the cell's figures
    if {[llength $nodes] == 1} {
        say [format "trip_%s = %.4f" $cell [dict get $trips [lindex $nodes 0]]]
        foreach state $states {
            lassign [lindex [dict values [dict get $ratios $state]] 0] down up
            say [format "leak_down_%s_%s = %.4g" $state $cell [expr {$down * 1e12}]]
            say [format "leak_up_%s_%s = %.4g" $state $cell [expr {$up * 1e12}]]
        }
    }
    foreach state $states {
        say [format "budget_%s_%s = %.3f" $state $cell [least [dict get $ratios $state]]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::budget::main $::argv} message]} {
        puts stderr "budget: $message"
        exit 1
    }
}
