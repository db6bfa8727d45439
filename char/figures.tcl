# Datasheet figures from the Liberty

namespace eval ::figures {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable liberty [file join lib lbdomino__tt_025C_1v80.lib]
    variable kit_liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

    # set the reference point in ps and fF
    variable transition 100.0
    variable load 5.0

    # list the cells, each output with its arcs as {input timing_type edge}
    # and each setup or hold as {pin related_pin timing_type edge}
    # The kit need not give the internal power of every arc, so a kit energy may be missing.
    variable cells {
        lbd_fbuf_1 {
            library domino pins {CLK A SLEEP SLEEP_B} energies required
            outputs {X {{CLK rising_edge rise} {CLK falling_edge fall} {A combinational_rise rise}}}
            constraints {{A CLK setup_rising fall} {A CLK hold_falling rise}}
        }
        lbd_buf_1 {
            library domino pins {CLK A SLEEP SLEEP_B} energies required
            outputs {X {{CLK falling_edge fall} {A combinational rise} {A combinational fall}}}
            constraints {{A CLK setup_rising fall} {A CLK hold_rising rise}}
        }
        lbd_and2_1 {
            library domino pins {CLK A B SLEEP SLEEP_B} energies required
            outputs {
                X {{CLK rising_edge rise} {CLK falling_edge fall} {A combinational_rise rise} {B combinational_rise rise}}
            }
            constraints {
                {A CLK setup_rising fall} {A CLK hold_falling rise}
                {B CLK setup_rising fall} {B CLK hold_falling rise}
            }
        }
        lbd_black_1 {
            library domino pins {CLK GH PH GL PL SLEEP SLEEP_B} energies required
            outputs {
                G {{CLK rising_edge rise} {CLK falling_edge fall}
                   {GH combinational_rise rise} {PH combinational_rise rise} {GL combinational_rise rise}}
                P {{CLK rising_edge rise} {CLK falling_edge fall} {PH combinational_rise rise} {PL combinational_rise rise}}
            }
            constraints {
                {GH CLK setup_rising fall} {GH CLK hold_falling rise}
                {PH CLK setup_rising fall} {PH CLK hold_falling rise}
                {GL CLK setup_rising fall} {GL CLK hold_falling rise}
                {PL CLK setup_rising fall} {PL CLK hold_falling rise}
            }
        }
        sky130_fd_sc_hd__buf_1 {
            library kit pins {A} energies optional
            outputs {X {{A combinational rise} {A combinational fall}}}
        }
        sky130_fd_sc_hd__and2_1 {
            library kit pins {A B} energies optional slower {A B}
            outputs {X {{A combinational rise} {A combinational fall} {B combinational rise} {B combinational fall}}}
        }
        sky130_fd_sc_hd__a21o_1 {
            library kit pins {A1 A2 B1} energies optional slower {A1 A2 B1}
            outputs {
                X {{A1 combinational rise} {A1 combinational fall} {A2 combinational rise} {A2 combinational fall}
                   {B1 combinational rise} {B1 combinational fall}}
            }
        }
    }

    # list the timing types that carry a delay, and those that carry a check
    variable delay_types {combinational combinational_rise combinational_fall rising_edge falling_edge}
    variable check_types {setup_rising setup_falling hold_rising hold_falling}

    # mark the block of a Markdown file that holds the printed tables
    variable markers {{<!-- figures.tcl begin -->} {<!-- figures.tcl end -->}}
}

source [file join $::figures::root benches kit.tcl]

# Print one progress line
# Progress goes to stderr, so that stdout holds the tables alone.
proc ::figures::say {text} {
    puts stderr $text
}

# Read one attribute as a number
proc ::figures::value {text what} {
    if {![::kit::number $text]} {
        error "garbled Liberty: $what is {$text}, not a number"
    }
    return [expr {double($text)}]
}

# Read a unit such as "1nW" as a count of a base unit
proc ::figures::unit {text name bases path} {
    if {![regexp {^([0-9.]+)\s*([a-zA-Z]+)$} $text -> amount unit]} {
        error "unknown $name {$text} in $path"
    }
    return [::kit::unit $amount $unit $bases $path]
}

# Parse a library's header, up to the first cell, as {name statements}
proc ::figures::header {library} {
    set path [dict get $library path]
    set text [dict get $library text]
    regexp -indices {\mlibrary\s*\(([^)]*)\)\s*\{} $text opening name
    if {[regexp -indices {\n\s*cell\s*\(} $text first]} {
        set stop [lindex $first 0]
    } else {
        set stop [string length $text]
    }
    set start [expr {[lindex $opening 1] + 1}]
    set where [dict create path $path text $text]
    set tokens [::kit::tokens [string range $text $start [expr {$stop - 1}]] $start $where]
    set index 0
    set statements [::kit::statements $tokens index $where 1]
    return [list [string trim [string range $text {*}$name] " \t\""] $statements]
}

# Open a Liberty file with its units as ps, fF, fJ and pW
proc ::figures::open_library {path} {
    say "reading $path"
    set library [::kit::library $path]
    lassign [header $library] name header
    set what "the header of $path"

    # read the leakage and voltage units
    set picowatts [unit [::kit::attribute $header leakage_power_unit $what] leakage_power_unit \
        {fw 1e-3 pw 1 nw 1e3 uw 1e6 mw 1e9 w 1e12} $path]
    set volts [unit [::kit::attribute $header voltage_unit $what] voltage_unit {mv 1e-3 v 1} $path]

    # derive the energy unit from load and voltage
    # Refuse the obsolete internal_power_unit rather than guess how it combines with the derived unit.
    if {[llength [::kit::find $header simple internal_power_unit]]} {
        error "$path gives internal_power_unit, and energies are read as capacitive_load_unit times voltage_unit squared"
    }
    set femtojoules [expr {[dict get $library femtofarads] * $volts * $volts}]

    # show the power templates to the delay table reader
    # The reader knows the transition variable by its delay name, so the power name is renamed.
    set templates {}
    foreach template [::kit::find $header group power_lut_template] {
        set body {}
        foreach statement [lindex $template 3] {
            if {[lindex $statement 0] eq "simple" && [lindex $statement 1] in {variable_1 variable_2}
                    && [lindex $statement 2] eq "input_transition_time"} {
                lset statement 2 input_net_transition
            }
            lappend body $statement
        }
        dict set templates [lindex $template 2 0] $body
    }
    set power [dict replace $library templates $templates]

    say [format "%s: time unit %g ps, load unit %g fF, energy unit %g fJ, leakage unit %g pW" \
        $name [dict get $library picoseconds] [dict get $library femtofarads] $femtojoules $picowatts]
    return [dict create name $name library $library power $power \
        picoseconds [dict get $library picoseconds] femtofarads [dict get $library femtofarads] \
        femtojoules $femtojoules picowatts $picowatts]
}

# Interpolate one table of an arc at the reference point, in the library's own unit
proc ::figures::point {library arc kind what} {
    variable transition
    variable load
    set table [::kit::table $library $arc $kind $what]
    set slew [expr {$transition / [dict get $library picoseconds]}]
    set capacitance [expr {$load / [dict get $library femtofarads]}]
    return [::kit::lookup $table $slew $capacitance "$kind of $what"]
}

# List the delay tables of an output as {input type edge arc}
proc ::figures::timings {pin cell output} {
    variable delay_types
    set found {}
    foreach timing [::kit::find $pin group timing] {
        set arc [lindex $timing 3]
        set what "a timing group of $cell/$output"
        set related [::kit::attribute $arc related_pin $what]
        set type combinational
        if {[llength [::kit::find $arc simple timing_type]]} {
            set type [::kit::attribute $arc timing_type $what]
        }

        # refuse arcs that one row per edge cannot hold
        if {$type ni $delay_types} {
            error "$cell $related to $output is a $type arc, and the figures cover delay arcs only"
        }
        if {[llength [::kit::find $arc simple when]]} {
            error "$cell $related to $output ($type) has a when condition, and the figures give one row per arc"
        }

        set edges 0
        foreach edge {rise fall} {
            if {[llength [::kit::find $arc group cell_$edge]]} {
                incr edges
                foreach input [regexp -all -inline {\S+} $related] {
                    lappend found [list $input $type $edge $arc]
                }
            }
        }
        if {!$edges} {
            error "$cell $related to $output ($type) has neither cell_rise nor cell_fall"
        }
    }
    return $found
}

# Give an arc's internal energy in fJ, or nothing where an optional one is not given
proc ::figures::energy {source pin cell output input edge need what} {
    set found {}
    foreach group [::kit::find $pin group internal_power] {
        set body [lindex $group 3]
        set related [::kit::attribute $body related_pin "an internal_power group of $cell/$output"]
        if {$input in [regexp -all -inline {\S+} $related]} {
            lappend found $body
        }
    }
    if {[llength $found] > 1} {
        error "internal power from $input to $output is given [llength $found] times in cell $cell"
    }
    set body [lindex $found 0]
    if {![llength $found] || ![llength [::kit::find $body group ${edge}_power]]} {
        if {$need eq "required"} {
            error "no ${edge}_power from $input to $output in cell $cell"
        }
        return ""
    }
    if {[llength [::kit::find $body simple when]]} {
        error "internal power from $input to $output has a when condition in cell $cell"
    }
    set value [point [dict get $source power] $body ${edge}_power $what]
    return [expr {$value * [dict get $source femtojoules]}]
}

# List the setup and hold tables of a cell's inputs as {pin related type edge arc}
proc ::figures::checks {body cell} {
    variable check_types
    set found {}
    foreach group [::kit::find $body group pin] {
        set attributes [lindex $group 3]
        if {[llength [::kit::find $attributes simple direction]]
                && [::kit::attribute $attributes direction "pin [lindex $group 2] of $cell"] eq "output"} {
            continue
        }
        foreach pin [lindex $group 2] {
            foreach timing [::kit::find $attributes group timing] {
                set arc [lindex $timing 3]
                set what "a timing group of $cell/$pin"
                set related [::kit::attribute $arc related_pin $what]
                set type [::kit::attribute $arc timing_type $what]

                # refuse checks that one row per edge cannot hold
                if {$type ni $check_types} {
                    error "$cell $pin against $related is a $type check, and the figures cover setup and hold only"
                }
                if {[llength [::kit::find $arc simple when]]} {
                    error "$cell $pin against $related ($type) has a when condition, and the figures give one row per check"
                }

                set edges 0
                foreach edge {rise fall} {
                    if {[llength [::kit::find $arc group ${edge}_constraint]]} {
                        incr edges
                        foreach clock [regexp -all -inline {\S+} $related] {
                            lappend found [list $pin $clock $type $edge $arc]
                        }
                    }
                }
                if {!$edges} {
                    error "$cell $pin against $related ($type) has neither rise_constraint nor fall_constraint"
                }
            }
        }
    }
    return $found
}

# Interpolate a setup or hold in ps with both pins at the reference transition
proc ::figures::constraint {library arc edge what} {
    variable transition
    set kind ${edge}_constraint
    set table [::kit::table $library $arc $kind $what {related_pin_transition constrained_pin_transition}]
    set slew [expr {$transition / [dict get $library picoseconds]}]
    return [expr {[::kit::lookup $table $slew $slew "$kind of $what"] * [dict get $library picoseconds]}]
}

# Pick the arc of the slowest input on one edge
proc ::figures::slower {arcs inputs edge} {
    set worst {}
    foreach input $inputs {
        foreach arc $arcs {
            if {[dict get $arc input] ne $input || [dict get $arc edge] ne $edge} {
                continue
            }
            if {![llength $worst] || [dict get $arc delay] > [dict get $worst delay]} {
                set worst $arc
            }
        }
    }
    if {![llength $worst]} {
        error "no $edge arc from any of {$inputs}"
    }
    return $worst
}

# Find the one entry of a list of tables that matches a listed arc or check
proc ::figures::match {found entry what cell} {
    set matches {}
    foreach item $found {
        if {[lrange $item 0 end-1] eq $entry} {
            lappend matches [lindex $item end]
        }
    }
    if {![llength $matches]} {
        error "no $what in cell $cell"
    }
    if {[llength $matches] > 1} {
        error "$what is given [llength $matches] times in cell $cell"
    }
    return [lindex $matches 0]
}

# Read every figure of one cell in ps, fF, fJ and pW
proc ::figures::gather {name spec source} {
    say "reading cell $name"
    set library [dict get $source library]
    set body [::kit::cell $library $name]
    set femtofarads [dict get $source femtofarads]
    set picoseconds [dict get $source picoseconds]
    set picowatts [dict get $source picowatts]
    set figures [dict create name $name library [dict get $source name]]

    # read the area
    dict set figures area [value [::kit::attribute $body area "cell $name"] "area of $name"]

    # read the pin capacitances, rise and fall defaulting to the plain one
    set pins {}
    foreach pin [dict get $spec pins] {
        set attributes [::kit::pin $body $name $pin]
        set what "pin $pin of $name"
        set capacitance [value [::kit::attribute $attributes capacitance $what] "capacitance of $what"]
        set row [list $pin [expr {$capacitance * $femtofarads}]]
        foreach edge {rise fall} {
            set edged $capacitance
            if {[llength [::kit::find $attributes simple ${edge}_capacitance]]} {
                set edged [value [::kit::attribute $attributes ${edge}_capacitance $what] "${edge}_capacitance of $what"]
            }
            lappend row [expr {$edged * $femtofarads}]
        }
        lappend pins $row
    }
    dict set figures pins $pins

    set arcs {}
    dict set figures slower {}
    dict for {output listed} [dict get $spec outputs] {
        # check that every arc of the output is listed
        set pin [::kit::pin $body $name $output]
        set timings [timings $pin $name $output]
        foreach timing $timings {
            if {[lrange $timing 0 2] ni $listed} {
                lassign $timing input type edge
                error "$name has an arc $input ($type) to $output $edge that the figures do not list"
            }
        }

        # read each listed arc at the reference point
        set own {}
        foreach entry $listed {
            lassign $entry input type edge
            set what "$name $input ($type) to $output $edge"
            set arc [match $timings $entry "arc $input ($type) to $output $edge" $name]
            set delay [expr {[point $library $arc cell_$edge $what] * $picoseconds}]
            set slew [expr {[point $library $arc ${edge}_transition $what] * $picoseconds}]
            set energy [energy $source $pin $name $output $input $edge [dict get $spec energies] $what]
            lappend own [dict create input $input type $type edge $edge output $output \
                delay $delay slew $slew energy $energy]
        }
        lappend arcs {*}$own

        # pick the slowest input of each edge
        if {[dict exists $spec slower]} {
            dict set figures among [dict get $spec slower]
            foreach edge {rise fall} {
                dict lappend figures slower [slower $own [dict get $spec slower] $edge]
            }
        }
    }
    dict set figures arcs $arcs

    # check that every setup and hold is listed, then read each at the reference point
    set listed {}
    if {[dict exists $spec constraints]} {
        set listed [dict get $spec constraints]
    }
    set found [checks $body $name]
    foreach check $found {
        if {[lrange $check 0 3] ni $listed} {
            lassign $check pin related type edge
            error "$name has a $type ${edge}_constraint of $pin against $related that the figures do not list"
        }
    }
    set constraints {}
    foreach entry $listed {
        lassign $entry pin related type edge
        set arc [match $found $entry "$type ${edge}_constraint of $pin against $related" $name]
        set value [constraint $library $arc $edge "$name $pin against $related ($type)"]
        lappend constraints [dict create pin $pin related $related type $type edge $edge value $value]
    }
    dict set figures constraints $constraints

    # check that every pin of the cell is listed
    foreach group [::kit::find $body group pin] {
        foreach pin [lindex $group 2] {
            if {$pin ni [dict get $spec pins] && ![dict exists $spec outputs $pin]} {
                error "$name has a pin $pin that the figures do not list"
            }
        }
    }

    # read the leakage of the cell and of each state
    dict set figures leakage [expr {[value [::kit::attribute $body cell_leakage_power "cell $name"] \
        "cell_leakage_power of $name"] * $picowatts}]
    set states {}
    foreach group [::kit::find $body group leakage_power] {
        set attributes [lindex $group 3]
        set what "a leakage_power group of $name"
        set when ""
        if {[llength [::kit::find $attributes simple when]]} {
            set when [::kit::attribute $attributes when $what]
        }
        lappend states [list $when [expr {[value [::kit::attribute $attributes value $what] "value of $what"] * $picowatts}]]
    }
    dict set figures states $states
    return $figures
}

# Write one figure to the table's precision
proc ::figures::show {value {places 3}} {
    if {$value eq ""} {
        return "not given"
    }
    return [format %.*f $places $value]
}

# Write one Markdown table from a heading and rows
proc ::figures::table {heading rows} {
    set lines [list "| [join $heading { | }] |"]
    lappend lines "|[string repeat {---|} [llength $heading]]"
    foreach row $rows {
        lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    return [join $lines \n]
}

# Write the six tables of gathered cells
proc ::figures::tables {gathered} {
    set areas {}
    set pins {}
    set delays {}
    set energies {}
    set leakages {}
    set constraints {}
    foreach figures $gathered {
        set name [dict get $figures name]
        lappend areas [list $name [dict get $figures library] [show [dict get $figures area] 4]]

        # give rise and fall where they differ
        foreach pin [dict get $figures pins] {
            lassign $pin pin capacitance rise fall
            set rise [show $rise]
            set fall [show $fall]
            if {$rise eq $fall} {
                lassign {"" ""} rise fall
            }
            lappend pins [list $name $pin [show $capacitance] $rise $fall]
        }

        foreach arc [dict get $figures arcs] {
            dict with arc {
                lappend delays [list $name $input $type "$output $edge" [show $delay] [show $slew]]
                lappend energies [list $name $input $type "$output $edge" [show $energy]]
            }
        }

        # add the kit's slowest input after its arcs
        if {[llength [dict get $figures slower]]} {
            set among [dict get $figures among]
            set label [expr {[llength $among] > 2 ? "slowest" : "slower"}]
            foreach arc [dict get $figures slower] {
                dict with arc {
                    lappend delays [list $name "$input ($label of [join $among {, }])" $type "$output $edge" \
                        [show $delay] [show $slew]]
                }
            }
        }

        lappend leakages [list $name cell_leakage_power "" [show [dict get $figures leakage]]]
        foreach state [dict get $figures states] {
            lappend leakages [list $name leakage_power [lindex $state 0] [show [lindex $state 1]]]
        }

        foreach check [dict get $figures constraints] {
            dict with check {
                lappend constraints [list $name "$pin $edge" $type $related [show $value]]
            }
        }
    }

    set text {}
    lappend text [table {Cell Library "Area (\u00b5m\u00b2)"} $areas]
    lappend text [table {Cell Pin "Capacitance (fF)" "Rise (fF)" "Fall (fF)"} $pins]
    lappend text [table {Cell From "Timing type" To "Delay (ps)" "Slew (ps)"} $delays]
    lappend text [table {Cell From "Timing type" To "Energy (fJ)"} $energies]
    lappend text [table {Cell Figure When "Leakage (pW)"} $leakages]
    lappend text [table {Cell Pin "Timing type" "Related pin" "Constraint (ps)"} $constraints]
    return [join $text \n\n]
}

# Read both libraries and give the tables of every cell, or of those named
proc ::figures::run {ours kit {names {}}} {
    variable cells
    variable transition
    variable load
    if {![llength $names]} {
        set names [dict keys $cells]
    }
    foreach name $names {
        if {![dict exists $cells $name]} {
            error "no cell $name in the figures' list"
        }
    }
    set sources [dict create domino [open_library $ours] kit [open_library $kit]]
    say "interpolating at [format %g $transition] ps input transition and [format %g $load] fF load,\
        and setups and holds at [format %g $transition] ps on both pins"
    set gathered {}
    foreach name $names {
        set spec [dict get $cells $name]
        lappend gathered [gather $name $spec [dict get $sources [dict get $spec library]]]
    }
    return [tables $gathered]
}

# Find the marker lines of the printed block in Markdown text, as line numbers
proc ::figures::markers {lines path} {
    variable markers
    set found {}
    foreach marker $markers {
        set at [lsearch -all -exact [lmap line $lines {string trimright $line}] $marker]
        if {![llength $at]} {
            error "no line $marker in $path"
        }
        if {[llength $at] > 1} {
            error "[llength $at] lines $marker in $path"
        }
        lappend found [lindex $at 0]
    }
    lassign $found begin end
    if {$end < $begin} {
        error "$path ends the block of figures.tcl before it begins it"
    }
    return $found
}

# Give the block of Markdown text between the markers, without its blank edges
proc ::figures::block {markdown path} {
    set lines [split $markdown \n]
    lassign [markers $lines $path] begin end
    return [string trim [join [lrange $lines $begin+1 $end-1] \n] \n]
}

# Put tables between the markers of Markdown text
proc ::figures::splice {markdown text path} {
    set lines [split $markdown \n]
    lassign [markers $lines $path] begin end
    return [join [concat [lrange $lines 0 $begin] [list "" $text ""] [lrange $lines $end end]] \n]
}

# Read a UTF-8 text file
proc ::figures::read_text {path} {
    if {![file isfile $path]} {
        error "no Markdown file $path"
    }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

# Rewrite the block of a Markdown file in place
# Write a copy beside the file and rename it, so that a failed write leaves the file whole.
proc ::figures::rewrite {path text} {
    set markdown [read_text $path]
    set spliced [splice $markdown $text $path]
    if {$spliced eq $markdown} {
        say "$path already holds these tables"
        return 0
    }
    set copy $path.figures
    set handle [open $copy w]
    fconfigure $handle -encoding utf-8 -translation lf
    puts -nonewline $handle $spliced
    close $handle
    file rename -force $copy $path
    say "rewrote the tables of $path"
    return 1
}

# Run from the command line
proc ::figures::main {arguments} {
    variable root
    variable liberty
    variable kit_liberty
    set usage "usage: tclsh char/figures.tcl \[--update MARKDOWN\] \[LIBERTY \[KITLIBERTY\]\]"

    # read the options
    set markdown ""
    if {[lindex $arguments 0] eq "--update"} {
        if {[llength $arguments] < 2} {
            error $usage
        }
        set markdown [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 2 || [llength [lsearch -all -glob $arguments -*]]} {
        error $usage
    }
    lassign $arguments ours kit
    if {$ours eq ""} {
        set ours [file join $root $liberty]
    }
    if {$kit eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so the kit's Liberty cannot be found"
        }
        set kit [file join $::env(PDK_ROOT) $kit_liberty]
    }

    set text [run $ours $kit]
    if {$markdown ne ""} {
        rewrite $markdown $text
        return
    }
    fconfigure stdout -encoding utf-8
    puts $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::figures::main $::argv} message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
