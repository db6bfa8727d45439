# Sleep pin capacitance

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl cdl.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval ::gatecap {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells [file join $root cells]
    variable extracted [file join $root build extracted]
    variable ngspice ngspice
    variable permittivity 8.8541878128e-12
    variable kits {}

    # The Liberty figure must lie between 0.6 and 1.2 times the hand figure. A full swing draws
    # less than the hand figure, because each gate spends part of the swing below threshold with
    # only depletion charge under it, and extraction adds wiring. The edges sit about halfway, as
    # ratios, between the extracted cells at tt (0.78 to 0.94) and the nearest values that must
    # fail (a halved or doubled figure at 0.47 and 1.56, swapped pins of lbd_buf_1 at 0.46 and 1.45).
    variable band {0.6 1.2}

    # deck timing in ns
    variable ramp 0.1
    variable window 2.0
    variable step 0.001
}

# Give the nominal value of a statistical function
namespace eval ::gatecap::tcl::mathfunc {}
proc ::gatecap::tcl::mathfunc::agauss {mean spread {sigmas 1}} { return $mean }
proc ::gatecap::tcl::mathfunc::gauss {mean spread {sigmas 1}} { return $mean }
proc ::gatecap::tcl::mathfunc::aunif {mean spread} { return $mean }
proc ::gatecap::tcl::mathfunc::unif {mean spread} { return $mean }
proc ::gatecap::tcl::mathfunc::ln {value} { return [expr {log($value)}] }

# Print one progress or result line
proc ::gatecap::say {text} {
    puts $text
}

# Read a whole file, failing on a missing one
proc ::gatecap::slurp {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Tell whether a value is one plain finite number
proc ::gatecap::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Join continuation lines and drop comments
proc ::gatecap::statements {text} {
    set result {}
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set cut [string first ";" $line]
        if {$cut >= 0} {
            set line [string trimright [string range $line 0 [expr {$cut - 1}]]]
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "garbled line: continuation with nothing before it: $raw"
            }
            lset result end "[lindex $result end] [string trimleft [string range $line 1 end]]"
            continue
        }
        if {$line ne ""} {
            lappend result $line
        }
    }
    return $result
}

# Split name = value assignments, where a value may hold spaces
proc ::gatecap::assignments {text} {
    set marks [regexp -all -indices -inline {(?:^|\s)([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} $text]
    if {[llength $marks] == 0} {
        if {[string trim $text] ne ""} {
            error "garbled assignment: $text"
        }
        return {}
    }
    if {[string trim [string range $text 0 [expr {[lindex $marks 0 0] - 1}]]] ne ""} {
        error "garbled assignment: $text"
    }
    set result {}
    set count [expr {[llength $marks] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $marks [expr {2 * $index + 1}]] first last
        set name [string tolower [string range $text $first $last]]
        set start [expr {[lindex $marks [expr {2 * $index}] 1] + 1}]
        if {$index + 1 < $count} {
            set end [expr {[lindex $marks [expr {2 * $index + 2}] 0] - 1}]
        } else {
            set end [string length $text]
        }
        set value [string trim [string range $text $start $end]]
        if {$value eq ""} {
            error "garbled assignment: no value for $name in: $text"
        }
        dict set result $name $value
    }
    return $result
}

# Give the factor of a SPICE scale suffix
proc ::gatecap::suffix {letters text} {
    set letters [string tolower $letters]
    foreach {prefix factor} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $letters]} {
            return $factor
        }
    }
    if {$letters eq ""} {
        return 1.0
    }
    error "garbled expression {$text}: unknown suffix $letters"
}

# Evaluate a SPICE expression against named expressions
proc ::gatecap::evaluate {text scope {trail {}}} {
    set source [string map [list "\{" " " "\}" " " ' " "] $text]
    set length [string length $source]
    set functions {agauss gauss aunif unif exp sqrt abs min max pow log ln}
    set result ""
    set index 0
    while {$index < $length} {
        set rest [string range $source $index end]

        # pass spaces, numbers, names and operators
        if {[regexp {^\s+} $rest space]} {
            incr index [string length $space]
            continue
        }
        if {[regexp -nocase {^([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?([a-z]*)} $rest whole digits power letters]} {
            append result [expr {double("$digits$power") * [suffix $letters $text]}]
            incr index [string length $whole]
            continue
        }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest name]} {
            incr index [string length $name]
            set name [string tolower $name]
            if {[regexp {^\s*\(} [string range $source $index end]]} {
                if {$name ni $functions} {
                    error "garbled expression {$text}: unknown function $name"
                }
                append result $name
            } else {
                append result "([value $name $scope $trail])"
            }
            continue
        }
        set character [string index $rest 0]
        if {$character ni {+ - * / ( ) ,}} {
            error "garbled expression {$text}"
        }
        append result $character
        incr index
    }

    if {[string trim $result] eq ""} {
        error "garbled expression {$text}: empty"
    }
    if {[catch {expr $result} value] || ![string is double -strict $value]} {
        error "garbled expression {$text}"
    }
    return $value
}

# Give the value of one named expression
proc ::gatecap::value {name scope trail} {
    if {$name in $trail} {
        error "parameter $name refers to itself through [join $trail { -> }]"
    }
    if {![dict exists $scope $name]} {
        error "parameter $name is not defined"
    }
    return [evaluate [dict get $scope $name] $scope [linsert $trail end $name]]
}

# Read the ports and MOS devices of a cell's CDL schematic with the project's reader
proc ::gatecap::schematic {path cell} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    lassign [::lbd::cdl::read $path] name ports devices
    if {$name ne $cell} {
        error "no subcircuit $cell in the schematic $path (it holds $name)"
    }
    if {[dict size $devices] == 0} {
        error "subcircuit $cell has no devices"
    }
    set result {}
    dict for {instance device} $devices {
        dict set result $instance [dict create \
            nodes [list [dict get $device drain] [dict get $device gate] [dict get $device source] [dict get $device bulk]] \
            model [dict get $device model] w [dict get $device w] l [dict get $device l] m [dict get $device m]]
    }
    return [dict create ports $ports devices $result]
}

# List the devices whose gate is on a pin
proc ::gatecap::gated {netlist cell pin} {
    set port [lsearch -inline -nocase -exact [dict get $netlist ports] $pin]
    if {$port eq ""} {
        error "$cell has no pin $pin"
    }
    set result {}
    dict for {name device} [dict get $netlist devices] {
        if {[string equal -nocase [lindex [dict get $device nodes] 1] $port]} {
            lappend result $name
        }
    }
    if {[llength $result] == 0} {
        error "pin $pin of $cell drives no gate"
    }
    return $result
}

# Map a corner to a section of the kit's model library
proc ::gatecap::section {corner sections} {
    set name [string tolower $corner]
    if {$name in $sections} {
        return $name
    }
    if {[regexp {^([a-z]+)_n?[0-9]+c_[0-9]+v[0-9]+$} $name -> process] && $process in $sections} {
        return $process
    }
    error "no corner $corner in the kit's model library (sections: [join $sections { }])"
}

# Read the parameters, scale and device subcircuits of the kit at one corner
proc ::gatecap::kit {corner} {
    variable kits
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set library [file join $folder sky130.lib.spice]

    # find the sections
    set lines [statements [slurp $library]]
    set sections {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".lib" && [llength $words] == 2} {
            lappend sections [string tolower [lindex $words 1]]
        }
    }
    set name [section $corner $sections]
    set key [list $library $name]
    if {[dict exists $kits $key]} {
        return [dict get $kits $key]
    }

    # collect the section's parameters and includes
    set params {}
    set includes {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            set inside [expr {$first eq ".lib" && [llength $words] == 2
                && [string equal -nocase [lindex $words 1] $name]}]
            continue
        }
        switch -- $first {
            .endl { break }
            .param { set params [dict merge $params [assignments [string range $line 6 end]]] }
            .include - .inc {
                set path [string trim [lindex $words 1] {"'}]
                if {![file isfile [file join $folder $path]]} {
                    error "missing file [file join $folder $path]"
                }
                lappend includes $path
            }
        }
    }

    # Read the continuous models only. The other includes hold the legacy discrete devices
    # (RF, SONOS, SRAM cells), and a kind missing here fails below instead of being looked for there.
    set scale 1.0
    set blocks {}
    set files {}
    foreach path $includes {
        if {[lindex [file split $path] 0] ne "continuous"} {
            continue
        }
        lappend files $path
        set block ""
        foreach line [statements [slurp [file join $folder $path]]] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$block ne ""} {
                dict lappend blocks $block $line
                if {$first eq ".ends"} {
                    set block ""
                }
                continue
            }
            switch -- $first {
                .subckt {
                    set block [string tolower [lindex $words 1]]
                    if {[dict exists $blocks $block]} {
                        error "device kind $block is defined twice in the kit's models"
                    }
                    dict set blocks $block [list $line]
                }
                .param { set params [dict merge $params [assignments [string range $line 6 end]]] }
                .option - .options {
                    regsub -all {\s*=\s*} $line = line
                    foreach word [regexp -all -inline {\S+} $line] {
                        if {[regexp -nocase {^scale=(.+)$} $word -> text]} {
                            set scale [evaluate $text {}]
                        }
                    }
                }
            }
        }
        if {$block ne ""} {
            error "device kind $block has no .ends in $path"
        }
    }

    set result [dict create corner $name params $params scale $scale blocks $blocks files $files]
    dict set kits $key $result
    return $result
}

# Tell whether a size lies in a bin, min <= value < max, as the binning rule has it
proc ::gatecap::inside {value low high} {
    set atlow [expr {abs($value - $low) <= 1e-9 * abs($low)}]
    set athigh [expr {abs($value - $high) <= 1e-9 * abs($high)}]
    return [expr {($atlow || $value > $low) && $value < $high && !$athigh}]
}

# Find a device kind's bin for W and L and read its gate capacitance parameters
proc ::gatecap::model {kit kind w l} {
    set blocks [dict get $kit blocks]
    set label [string tolower $kind]
    if {![dict exists $blocks $label]} {
        error "device kind $kind not found in the kit's models at corner [dict get $kit corner]"
    }
    set block [dict get $blocks $label]

    # take the subcircuit's own parameters, with this device's W and L
    set local {}
    set head [regsub -all {\s*=\s*} [lindex $block 0] =]
    foreach word [regexp -all -inline {\S+} $head] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key text]} {
            dict set local [string tolower $key] $text
        }
    }
    set base ""
    foreach line [lrange $block 1 end] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".param"} {
            set local [dict merge $local [assignments [string range $line 6 end]]]
        } elseif {[string index $first 0] eq "m"} {
            set model [lindex [regexp -all -inline {\S+} $line] 5]
            if {$base ne "" && ![string equal -nocase $base $model]} {
                error "device kind $kind holds models $base and $model"
            }
            set base $model
        }
    }
    if {$base eq ""} {
        error "device kind $kind holds no device in the kit's models"
    }
    dict set local w $w
    dict set local l $l
    set scope [dict merge [dict get $kit params] $local]

    # pick the bin that holds W and L
    set scale [dict get $kit scale]
    set bins {}
    set cards 0
    foreach line [lrange $block 1 end] {
        if {![regexp -nocase {^\.model\s+(\S+)\s+(\S+)\s*(.*)$} $line -> card type rest]
                || ![string match -nocase $base.* $card]} {
            continue
        }
        incr cards
        set params [assignments $rest]
        set limits {}
        foreach key {lmin lmax wmin wmax} {
            if {![dict exists $params $key]} {
                error "model $card of $kind has no $key"
            }
            dict set limits $key [evaluate [dict get $params $key] $scope]
        }
        if {[inside [expr {$l * $scale}] [dict get $limits lmin] [dict get $limits lmax]]
                && [inside [expr {$w * $scale}] [dict get $limits wmin] [dict get $limits wmax]]} {
            lappend bins $card $params
        }
    }
    if {$cards == 0} {
        error "device kind $kind has no model cards $base.* in the kit's models"
    }
    if {[llength $bins] == 0} {
        error "no bin of $kind holds W $w L $l"
    }
    if {[llength $bins] > 2} {
        error "bins [lindex $bins 0] and [lindex $bins 2] of $kind both hold W $w L $l"
    }
    lassign $bins card params

    # read the oxide and overlap parameters
    set result [dict create bin $card]
    foreach key {toxe epsrox cgso cgdo} {
        if {![dict exists $params $key]} {
            error "model $card of $kind has no $key"
        }
        set figure [evaluate [dict get $params $key] $scope]
        if {$figure < 0 || ($figure == 0 && $key in {toxe epsrox})} {
            error "model $card of $kind has $key = $figure"
        }
        dict set result $key $figure
    }
    return $result
}

# Compute one device's gate capacitance in fF from its drawn area and edges
proc ::gatecap::part {kit device} {
    variable permittivity
    set parameters [model $kit [dict get $device model] [dict get $device w] [dict get $device l]]
    set scale [dict get $kit scale]
    set width [expr {[dict get $device w] * $scale}]
    set length [expr {[dict get $device l] * $scale}]
    set oxide [expr {[dict get $parameters epsrox] * $permittivity / [dict get $parameters toxe]}]
    set count [dict get $device m]
    dict set parameters area [expr {$count * $oxide * $width * $length * 1e15}]
    dict set parameters edges [expr {$count * ([dict get $parameters cgso] + [dict get $parameters cgdo]) * $width * 1e15}]
    return $parameters
}

# Add up the gate capacitance on a pin, printing each device
proc ::gatecap::pin {kit netlist cell pin} {
    set total 0.0
    set devices [dict get $netlist devices]
    foreach name [gated $netlist $cell $pin] {
        set device [dict get $devices $name]
        set part [part $kit $device]
        set size "W [dict get $device w] L [dict get $device l]"
        if {[dict get $device m] != 1} {
            append size " m [dict get $device m]"
        }
        say [format "  %s %s %s, bin %s: area %.4f fF, edges %.4f fF" $name [dict get $device model] \
            $size [dict get $part bin] [dict get $part area] [dict get $part edges]]
        say [format "    toxe %.4g nm, epsrox %g, cgso %.4g fF/um, cgdo %.4g fF/um" \
            [expr {[dict get $part toxe] * 1e9}] [dict get $part epsrox] \
            [expr {[dict get $part cgso] * 1e9}] [expr {[dict get $part cgdo] * 1e9}]]
        set total [expr {$total + [dict get $part area] + [dict get $part edges]}]
    }
    return $total
}

# Give the hand figure of each named pin of a cell
proc ::gatecap::hand {corner cell pins} {
    variable cells
    set netlist [schematic [file join $cells $cell $cell.cdl] $cell]
    set kit [kit $corner]
    say "gate capacitance of $cell at corner [dict get $kit corner], from [llength [dict get $kit files]] files of the continuous models"
    set result {}
    foreach pin $pins {
        say "pin $pin"
        set total [pin $kit $netlist $cell $pin]
        say [format "gatecap_%s_%s = %.4f" $cell $pin $total]
        dict set result $pin $total
    }
    return $result
}

# Split Liberty text into tokens
proc ::gatecap::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
}

# Read Liberty groups and attributes from a token list
proc ::gatecap::groups {tokensName indexName} {
    upvar 1 $tokensName tokens $indexName index
    set result {}
    set count [llength $tokens]
    while {$index < $count} {
        set name [lindex $tokens $index]
        if {$name eq "\}"} {
            return $result
        }
        if {$name in {( ) \{ : ; ,}} {
            error "garbled Liberty near token [expr {$index + 1}]: $name"
        }
        incr index
        set next [lindex $tokens $index]

        # simple attribute
        if {$next eq ":"} {
            set end [lsearch -start $index -exact $tokens ";"]
            set value [lrange $tokens [expr {$index + 1}] [expr {$end - 1}]]
            if {$end < 0 || [llength $value] == 0 || "\{" in $value || "\}" in $value || ":" in $value} {
                error "garbled Liberty attribute $name"
            }
            lappend result [list simple $name [string trim [join $value " "] \"]]
            set index [expr {$end + 1}]
            continue
        }
        if {$next ne "("} {
            error "garbled Liberty near $name"
        }

        # arguments of a group or complex attribute
        set close [lsearch -start $index -exact $tokens ")"]
        if {$close < 0} {
            error "garbled Liberty: $name ( is never closed"
        }
        set arguments {}
        foreach token [lrange $tokens [expr {$index + 1}] [expr {$close - 1}]] {
            if {$token ne ","} {
                lappend arguments [string trim $token \"]
            }
        }
        set index [expr {$close + 1}]
        set after [lindex $tokens $index]
        if {$after eq "\{"} {
            incr index
            set body [groups tokens index]
            if {[lindex $tokens $index] ne "\}"} {
                error "garbled Liberty: group $name ([join $arguments ,]) is never closed"
            }
            incr index
            lappend result [list group $name $arguments $body]
        } else {
            # a complex attribute, whose semicolon some writers leave out
            lappend result [list complex $name $arguments]
            if {$after eq ";"} {
                incr index
            }
        }
    }
    return $result
}

# Pick the one entry of a kind and name that holds an argument
proc ::gatecap::one {entries kind name argument what} {
    set found {}
    foreach entry $entries {
        if {[lindex $entry 0] eq $kind && [lindex $entry 1] eq $name
                && ($argument eq "" || $argument in [lindex $entry 2])} {
            lappend found $entry
        }
    }
    if {[llength $found] == 0} {
        error "no $what in the Liberty"
    }
    if {[llength $found] > 1} {
        error "$what appears [llength $found] times in the Liberty"
    }
    return [lindex $found 0]
}

# Read a pin's capacitance from Liberty text, in fF
proc ::gatecap::liberty {text cell pin} {
    set tokens [tokens $text]
    set index 0
    set top [groups tokens index]
    if {$index < [llength $tokens]} {
        error "garbled Liberty: unmatched \} at token [expr {$index + 1}]"
    }
    set library [lindex [one $top group library "" "library group"] 3]

    # read the capacitance unit
    set unit [lindex [one $library complex capacitive_load_unit "" capacitive_load_unit] 2]
    lassign $unit size name
    set factors {pf 1000.0 ff 1.0}
    if {[llength $unit] != 2 || ![number $size] || ![dict exists $factors [string tolower $name]]} {
        error "garbled Liberty: capacitive_load_unit is ([join $unit ,])"
    }
    set factor [expr {$size * [dict get $factors [string tolower $name]]}]

    # find the pin's capacitance
    set body [lindex [one $library group cell $cell "cell $cell"] 3]
    set body [lindex [one $body group pin $pin "pin $pin of $cell"] 3]
    set value [lindex [one $body simple capacitance "" "capacitance of $cell pin $pin"] 2]
    if {![number $value] || $value <= 0} {
        error "capacitance of $cell pin $pin is {$value}"
    }
    return [expr {$value * $factor}]
}

# Judge a measured or Liberty figure against the hand figure
proc ::gatecap::judge {hand figure} {
    variable band
    foreach value [list $hand $figure] {
        if {![string is double -strict $value] || $value <= 0} {
            error "capacitance is {$value}"
        }
    }
    set ratio [expr {$figure / $hand}]
    if {$ratio < [lindex $band 0]} {
        return low
    }
    if {$ratio > [lindex $band 1]} {
        return high
    }
    return agrees
}

# Read a project corner name as VDD and temperature
proc ::gatecap::conditions {corner} {
    if {![regexp {^([a-z]{2})_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $corner -> process sign degrees volts hundredths]} {
        error "corner $corner is not of the form tt_025C_1v80"
    }
    scan $degrees %d degrees
    set temperature [expr {$sign eq "n" ? -$degrees : $degrees}]
    return [list $process [expr {$volts + double("0.$hundredths")}] $temperature]
}

# Sort a schematic's ports into the roles the deck drives
proc ::gatecap::roles {netlist} {
    set drains {}
    dict for {name device} [dict get $netlist devices] {
        lassign [dict get $device nodes] drain gate source
        lappend drains [string toupper $drain] [string toupper $source]
    }
    set result {}
    foreach port [dict get $netlist ports] {
        set upper [string toupper $port]
        switch -- $upper {
            VPWR - VPB { set role supply }
            VGND - VNB { set role ground }
            CLK - SLEEP - SLEEP_B { set role $upper }
            default {
                # data inputs are low and outputs are left open
                set role [expr {$upper in $drains ? "output" : "input"}]
            }
        }
        lappend result $port $role
    }
    return $result
}

# Write a piecewise-linear source for one sleep pin
proc ::gatecap::wave {name net pin vdd} {
    variable ramp
    variable window

    # SLEEP rises and falls awake, then SLEEP_B falls and rises
    if {$pin eq "SLEEP"} {
        lassign [list 0 $vdd 0.5 1.5] rest moved one two
    } else {
        lassign [list $vdd 0 2.5 3.5] rest moved one two
    }
    set one [expr {$one * $window}]
    set two [expr {$two * $window}]
    set points [list 0 $rest ${one}n $rest [expr {$one + $ramp}]n $moved ${two}n $moved \
        [expr {$two + $ramp}]n $rest]
    return "$name $net 0 pwl([join $points { }])"
}

# Write the deck that ramps each sleep pin of each cell and view
proc ::gatecap::deck {corner instances} {
    variable window
    variable step
    lassign [conditions $corner] process vdd temperature
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [list "Sleep pin charge at $corner" ".lib $models $process" ".temp $temperature" \
        ".option gmin=1e-15" "vpwr vpwr 0 $vdd" "vclk clk 0 $vdd" "vlow low 0 0"]
    foreach include [lsort -unique [lmap instance $instances {dict get $instance include}]] {
        lappend text ".include $include"
    }

    # place each instance with its own sleep sources
    set probes {}
    set index 0
    foreach instance $instances {
        incr index
        set nets {}
        dict for {port role} [dict get $instance roles] {
            switch -- $role {
                supply { lappend nets vpwr }
                ground { lappend nets 0 }
                CLK { lappend nets clk }
                input { lappend nets low }
                output { lappend nets i${index}_[string tolower $port] }
                SLEEP - SLEEP_B {
                    set source v${index}_[string tolower $role]
                    lappend nets i${index}_[string tolower $role]
                    lappend text [wave $source i${index}_[string tolower $role] $role $vdd]
                    lappend probes [list $index $role $source]
                }
            }
        }
        lappend text "* [dict get $instance cell], [dict get $instance view]" \
            "x$index [join $nets] [dict get $instance subckt]"
    }

    # integrate each source's current over its edges
    lappend text .control "set num_threads=1" [format "tran %gn %gn" $step [expr {4.5 * $window}]]
    foreach probe $probes {
        lassign $probe index pin source
        set start [expr {$pin eq "SLEEP" ? 0.25 : 2.25}]
        foreach edge [expr {$pin eq "SLEEP" ? {rise fall} : {fall rise}}] {
            set from [expr {$start * $window}]
            set to [expr {($start + 1) * $window}]
            lappend text [format "meas tran q%d_%s_%s integ i(%s) from=%gn to=%gn" \
                $index [string tolower $pin] $edge $source $from $to]
            set start [expr {$start + 1}]
        }
    }
    lappend text .endc .end
    return [dict create text "[join $text \n]\n" probes $probes vdd $vdd]
}

# Read one measured charge from the simulator output
proc ::gatecap::charge {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value]} {
        error "no $name in the simulator output"
    }
    if {![number $value]} {
        error "$name is {$value}"
    }
    return $value
}

# Turn the measured charges into capacitances in fF
proc ::gatecap::figures {output probes vdd} {
    set result {}
    foreach probe $probes {
        lassign $probe index pin source
        foreach edge {rise fall} {
            set name q${index}_[string tolower $pin]_$edge

            # a rising pin draws charge out of its source and a falling pin returns it
            set amount [charge $output $name]
            set coulombs [expr {$edge eq "rise" ? -$amount : $amount}]
            if {$coulombs <= 0} {
                error "$name is $amount C, against its sense"
            }
            dict set result $index $pin $edge [expr {$coulombs / $vdd * 1e15}]
        }
    }
    return $result
}

# Run the simulator on a deck and return its output
proc ::gatecap::simulate {deck log} {
    variable ngspice
    return [::spice::run $ngspice $deck $log]
}

# Copy a CDL schematic as subcircuit calls under its own name
proc ::gatecap::schematic_copy {cell folder} {
    variable cells
    set text [slurp [file join $cells $cell $cell.cdl]]
    set copy [regsub -all -line {^M} $text XM]
    set copy [regsub -all -nocase -line "^(\\.subckt\\s+)$cell\\M" $copy "\\1schematic_$cell"]
    set path [file join $folder schematic_$cell.spice]
    set handle [open $path w]
    puts -nonewline $handle $copy
    close $handle
    return $path
}

# Write the deck's figures as a small Liberty
proc ::gatecap::stand_in {corner command figures} {
    set text [list "/* Generated by $command" \
        "   SLEEP and SLEEP_B capacitance of the extracted cells at $corner, each the mean of a rise" \
        "   and a fall, standing in for the characterised Liberty. */" \
        "library (gatecap_deck) \{" "    capacitive_load_unit (1, pf);"]
    dict for {cell pins} $figures {
        lappend text "    cell ($cell) \{"
        dict for {pin value} $pins {
            lappend text "        pin ($pin) \{" "            direction : input;" \
                [format "            capacitance : %.6f;" [expr {$value / 1000.0}]] "        \}"
        }
        lappend text "    \}"
    }
    lappend text "\}"
    return "[join $text \n]\n"
}

# Simulate the sleep pins of the extracted and schematic cells
proc ::gatecap::measure {folder corner names {views {extracted schematic}}} {
    variable extracted
    variable cells
    file mkdir $folder
    set instances {}
    foreach cell $names {
        set netlist [schematic [file join $cells $cell $cell.cdl] $cell]
        set roles [roles $netlist]
        foreach view $views {
            if {$view eq "extracted"} {
                set include [file join $extracted $cell.spice]
                set ports [lsearch -inline -nocase -regexp [statements [slurp $include]] \
                    "^\\.subckt\\s+$cell\\M"]
                set ports [lrange [regexp -all -inline {\S+} $ports] 2 end]
                if {[string toupper $ports] ne [string toupper [dict get $netlist ports]]} {
                    error "ports of the extracted $cell ([join $ports]) differ from the schematic's"
                }
                set subckt $cell
            } else {
                set include [schematic_copy $cell $folder]
                set subckt schematic_$cell
            }
            lappend instances [dict create cell $cell view $view include $include \
                subckt $subckt roles $roles]
        }
    }

    # write and run the deck
    set deck [deck $corner $instances]
    set path [file join $folder gatecap_$corner.sp]
    set handle [open $path w]
    puts -nonewline $handle [dict get $deck text]
    close $handle
    say "running ngspice on $path"
    set output [simulate $path [file join $folder gatecap_$corner.log]]

    # collect the figures by cell, view and pin
    set measured [figures $output [dict get $deck probes] [dict get $deck vdd]]
    set result {}
    set index 0
    foreach instance $instances {
        incr index
        dict for {pin edges} [dict get $measured $index] {
            set rise [dict get $edges rise]
            set fall [dict get $edges fall]
            say [format "  %s %s %s: rise %.4f fF, fall %.4f fF" [dict get $instance cell] \
                [dict get $instance view] $pin $rise $fall]
            dict set result [dict get $instance cell] [dict get $instance view] $pin \
                [expr {($rise + $fall) / 2.0}]
        }
    }
    return $result
}

# Print the deck's figures beside the hand figures and write the stand-in Liberty
proc ::gatecap::report {folder corner names command} {
    set measured [measure $folder $corner $names]
    set figures {}
    foreach cell $names {
        set hands [hand $corner $cell {SLEEP SLEEP_B}]
        foreach pin {SLEEP SLEEP_B} {
            set wired [dict get $measured $cell extracted $pin]
            set bare [dict get $measured $cell schematic $pin]
            set figure [dict get $hands $pin]
            say [format "  %s %s: extracted %.4f fF, schematic %.4f fF, wiring %.4f fF, hand %.4f fF, extracted over hand %.3f, %s" \
                $cell $pin $wired $bare [expr {$wired - $bare}] $figure [expr {$wired / $figure}] \
                [judge $figure $wired]]
            say [format "simcap_%s_%s = %.4f" $cell $pin $wired]
            say [format "simcap_schematic_%s_%s = %.4f" $cell $pin $bare]
            dict set figures $cell $pin $wired
        }
    }
    set path [file join $folder gatecap_$corner.lib]
    set handle [open $path w]
    puts -nonewline $handle [stand_in $corner $command $figures]
    close $handle
    say "wrote $path"
}

# Run the hand calculation or the deck from the command line
proc ::gatecap::main {arguments} {
    if {[lindex $arguments 0] eq "--simulate"} {
        if {[llength $arguments] < 4} {
            error "usage: gatecap.tcl --simulate FOLDER CORNER CELL..."
        }
        lassign $arguments flag folder corner
        set command "tclsh benches/gatecap.tcl --simulate FOLDER [join [lrange $arguments 2 end]]"
        report $folder $corner [lrange $arguments 3 end] $command
        return
    }
    if {[llength $arguments] < 3} {
        error "usage: gatecap.tcl CORNER CELL PIN... or gatecap.tcl --simulate FOLDER CORNER CELL..."
    }
    hand [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::gatecap::main $::argv} message]} {
        puts stderr "gatecap: $message"
        exit 1
    }
}
