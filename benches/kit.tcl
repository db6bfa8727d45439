# Kit cell delays from the Liberty

namespace eval ::kit {
    variable liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

    # set the reference point in ns (20% to 80%) and fF
    variable transition 0.1
    variable load 5.0

    # list the thresholds it assumes, in percent of VDD
    variable thresholds {
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
    }

    # map each domino cell to a kit cell
    # A kit cell with several inputs is taken at the slowest of those listed. A
    # domino cell with two outputs maps each of them to a kit cell of its own.
    variable cells {
        lbd_fbuf_1  {cell sky130_fd_sc_hd__buf_1 output X inputs {A}}
        lbd_buf_1   {cell sky130_fd_sc_hd__buf_1 output X inputs {A}}
        lbd_and2_1  {cell sky130_fd_sc_hd__and2_1 output X inputs {A B}}
        lbd_black_1 {outputs {
            G {cell sky130_fd_sc_hd__a21o_1 output X inputs {A1 A2 B1}}
            P {cell sky130_fd_sc_hd__and2_1 output X inputs {A B}}
        }}
    }

    # name the axes of the tables read
    variable axis_names {
        input_net_transition {input transition}
        total_output_net_capacitance {output load}
        related_pin_transition {related pin transition}
        constrained_pin_transition {constrained pin transition}
    }

    variable libraries {}
}

# Print one progress or result line
proc ::kit::say {text} {
    puts $text
}

# Tell whether a value is one finite number
proc ::kit::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Give the line number of a character offset, for messages
proc ::kit::line_of {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

# Split Liberty text into tokens, each {kind value offset}
proc ::kit::tokens {text base where} {
    set tokens {}
    set index 0
    set length [string length $text]
    while {$index < $length} {
        # skip blanks and line continuations
        if {[regexp -start $index -indices {\A(?:\s|\\\r?\n)+} $text match]} {
            set index [expr {[lindex $match 1] + 1}]
            continue
        }
        set offset [expr {$base + $index}]
        set char [string index $text $index]

        # skip comments
        if {[string range $text $index [expr {$index + 1}]] eq "/*"} {
            set close [string first "*/" $text [expr {$index + 2}]]
            if {$close < 0} {
                error "garbled Liberty: comment never closed at [place $where $offset]"
            }
            set index [expr {$close + 2}]
            continue
        }

        # read quoted strings, punctuation and bare words
        if {$char eq "\""} {
            if {![regexp -start $index -indices {\A"((?:[^"\\]|\\.)*)"} $text match inner]} {
                error "garbled Liberty: string never closed at [place $where $offset]"
            }
            lappend tokens [list string [string range $text {*}$inner] $offset]
            set index [expr {[lindex $match 1] + 1}]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list $char $char $offset]
            incr index
        } else {
            regexp -start $index -indices {\A[^\s(){}:;,"]+} $text match
            lappend tokens [list word [string range $text {*}$match] $offset]
            set index [expr {[lindex $match 1] + 1}]
        }
    }
    return $tokens
}

# Name a place in a Liberty file as FILE:LINE
proc ::kit::place {where offset} {
    return "[dict get $where path]:[line_of [dict get $where text] $offset]"
}

# Read statements up to a closing brace, or to the end where the group may stay open
proc ::kit::statements {tokens indexName where {open_at_end 0}} {
    upvar 1 $indexName index
    set result {}
    set count [llength $tokens]
    while {1} {
        if {$index >= $count} {
            if {$open_at_end} {
                return $result
            }
            error "garbled Liberty: group not closed at the end of [dict get $where path]"
        }
        lassign [lindex $tokens $index] kind value offset
        if {$kind eq "\}"} {
            incr index
            return $result
        }
        if {$kind ni {word string}} {
            error "garbled Liberty: unexpected '$value' at [place $where $offset]"
        }
        set name $value
        incr index
        lassign [lindex $tokens $index] kind value offset

        # read a simple attribute
        if {$kind eq ":"} {
            incr index
            set words {}
            while {1} {
                if {$index >= $count} {
                    error "garbled Liberty: attribute $name not ended by ';' at the end of [dict get $where path]"
                }
                lassign [lindex $tokens $index] kind value offset
                incr index
                if {$kind eq ";"} {
                    break
                }
                if {$kind ni {word string}} {
                    error "garbled Liberty: unexpected '$value' in attribute $name at [place $where $offset]"
                }
                lappend words $value
            }
            if {[llength $words] == 0} {
                error "garbled Liberty: attribute $name has no value at [place $where $offset]"
            }
            lappend result [list simple $name [join $words " "] {}]
            continue
        }

        # read the arguments of a complex attribute or group
        if {$kind ne "("} {
            error "garbled Liberty: expected ':' or '(' after $name at [place $where $offset]"
        }
        incr index
        set arguments {}
        set words {}
        set closed 0
        while {$index < $count} {
            lassign [lindex $tokens $index] kind value offset
            incr index
            if {$kind eq ")"} {
                set closed 1
                break
            }
            if {$kind eq ","} {
                lappend arguments [join $words " "]
                set words {}
            } elseif {$kind in {word string}} {
                lappend words $value
            } else {
                error "garbled Liberty: unexpected '$value' in $name (...) at [place $where $offset]"
            }
        }
        if {!$closed} {
            error "garbled Liberty: $name (... not closed at the end of [dict get $where path]"
        }
        if {[llength $words] || [llength $arguments]} {
            lappend arguments [join $words " "]
        }

        # open a group at a brace
        lassign [lindex $tokens $index] kind value offset
        if {$kind eq "\{"} {
            incr index
            set body [statements $tokens index $where]
            lappend result [list group $name $arguments $body]
        } else {
            if {$kind eq ";"} {
                incr index
            }
            lappend result [list complex $name $arguments {}]
        }
    }
}

# List the statements of a body with a given kind and name
proc ::kit::find {body kind name} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq $kind && [lindex $statement 1] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

# Read the one simple attribute of a body
proc ::kit::attribute {body name what} {
    set found [find $body simple $name]
    if {[llength $found] == 0} {
        error "no $name in $what"
    }
    if {[llength $found] > 1} {
        error "$name given [llength $found] times in $what"
    }
    return [lindex $found 0 2]
}

# Find the end of the group whose brace is at an offset, skipping strings and comments
proc ::kit::group_end {text open path} {
    set depth 0
    set index $open
    while {[regexp -start $index -indices {[{}"]|/\*} $text match]} {
        set at [lindex $match 0]
        switch -- [string index $text $at] {
            "\{" {
                incr depth
                set index [expr {$at + 1}]
            }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $at
                }
                set index [expr {$at + 1}]
            }
            "\"" {
                if {![regexp -start $at -indices {\A"(?:[^"\\]|\\.)*"} $text quoted]} {
                    error "garbled Liberty: string never closed at $path:[line_of $text $at]"
                }
                set index [expr {[lindex $quoted 1] + 1}]
            }
            default {
                set close [string first "*/" $text [expr {$at + 2}]]
                if {$close < 0} {
                    error "garbled Liberty: comment never closed at $path:[line_of $text $at]"
                }
                set index [expr {$close + 2}]
            }
        }
    }
    error "garbled Liberty: group at $path:[line_of $text $open] never closed"
}

# Read a unit such as "1ns" or (1, "pf") as a count of a base unit
proc ::kit::unit {amount unit bases path} {
    set unit [string tolower $unit]
    if {![number $amount] || ![dict exists $bases $unit]} {
        error "unknown unit {$amount $unit} in $path"
    }
    return [expr {$amount * [dict get $bases $unit]}]
}

# Open a Liberty file: its text, header attributes, templates and units
proc ::kit::library {path} {
    variable libraries
    variable thresholds
    if {[dict exists $libraries $path]} {
        return [dict get $libraries $path]
    }
    if {![file isfile $path]} {
        error "no Liberty file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # parse the header, up to the first cell
    if {![regexp -indices {\mlibrary\s*\([^)]*\)\s*\{} $text opening]} {
        error "garbled Liberty: no library group in $path"
    }
    if {[regexp -indices {\n\s*cell\s*\(} $text first]} {
        set stop [lindex $first 0]
    } else {
        set stop [string length $text]
    }
    set start [expr {[lindex $opening 1] + 1}]
    set where [dict create path $path text $text]
    set tokens [tokens [string range $text $start [expr {$stop - 1}]] $start $where]
    set index 0
    set header [statements $tokens index $where 1]
    if {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] kind value offset
        error "garbled Liberty: library group closed early at [place $where $offset]"
    }

    # check the thresholds the reference point assumes
    dict for {name expected} $thresholds {
        set value [attribute $header $name "the header of $path"]
        if {![number $value] || abs($value - $expected) > 1e-6} {
            error "$name is $value in $path, not $expected"
        }
    }

    # read the time and load units as ps and fF
    set time [attribute $header time_unit "the header of $path"]
    if {![regexp {^([0-9.]+)\s*([a-zA-Z]+)$} $time -> amount name]} {
        error "unknown time_unit {$time} in $path"
    }
    set picoseconds [unit $amount $name {ps 1 ns 1000 us 1e6} $path]
    set loads [find $header complex capacitive_load_unit]
    if {[llength $loads] != 1 || [llength [lindex $loads 0 2]] != 2} {
        error "no single capacitive_load_unit (amount, unit) in the header of $path"
    }
    set femtofarads [unit {*}[lindex $loads 0 2] {ff 1 pf 1000} $path]

    # keep the delay templates by name
    set templates {}
    foreach template [find $header group lu_table_template] {
        dict set templates [lindex $template 2 0] [lindex $template 3]
    }

    set library [dict create path $path text $text templates $templates \
        picoseconds $picoseconds femtofarads $femtofarads]
    dict set libraries $path $library
    return $library
}

# Read one cell group of a library
proc ::kit::cell {library name} {
    set path [dict get $library path]
    set text [dict get $library text]

    # look for the name first, because a pattern over the whole file is slow
    set open -1
    set from 0
    while {[set at [string first $name $text $from]] >= 0} {
        set from [expr {$at + [string length $name]}]
        set before [string range $text [expr {max(0, $at - 40)}] [expr {$at - 1}]]
        set after [string range $text $from [expr {$from + 40}]]
        if {[regexp {(?:^|[\s;{}])cell\s*\(\s*"?$} $before] && [regexp {\A"?\s*\)\s*\{} $after match]} {
            if {$open >= 0} {
                error "cell $name is defined twice in $path"
            }
            set open [expr {$from + [string length $match] - 1}]
        }
    }
    if {$open < 0} {
        error "no cell $name in $path"
    }

    # parse the group's body
    set close [group_end $text $open $path]
    set start [expr {$open + 1}]
    set where [dict create path $path text $text]
    set tokens [tokens [string range $text $start [expr {$close - 1}]] $start $where]
    lappend tokens [list "\}" "\}" $close]
    set index 0
    set body [statements $tokens index $where]
    return $body
}

# Read one pin group of a cell
proc ::kit::pin {body cell name} {
    set found {}
    foreach pin [find $body group pin] {
        if {$name in [lindex $pin 2]} {
            lappend found $pin
        }
    }
    if {[llength $found] == 0} {
        error "no pin $name in cell $cell"
    }
    if {[llength $found] > 1} {
        error "pin $name is defined twice in cell $cell"
    }
    return [lindex $found 0 3]
}

# List the delay arcs of an output pin from one input
proc ::kit::arcs {pin cell output input} {
    set found {}
    foreach timing [find $pin group timing] {
        set body [lindex $timing 3]
        set related [attribute $body related_pin "a timing group of $cell/$output"]
        if {$input ni [split $related]} {
            continue
        }
        set kinds [find $body simple timing_type]
        if {[llength $kinds] && [lindex $kinds 0 2] ni {combinational combinational_rise combinational_fall}} {
            continue
        }
        lappend found $body
    }
    if {[llength $found] == 0} {
        error "no delay arc from $input to $output in cell $cell"
    }
    return $found
}

# Read a list of numbers from one Liberty string
proc ::kit::numbers {text what} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![number $item]} {
            error "garbled table: {$item} is not a number in $what"
        }
        lappend values [expr {double($item)}]
    }
    return $values
}

# Read an index from a table, or else from its template
proc ::kit::index {table template key what} {
    foreach body [list $table $template] {
        set found [find $body complex $key]
        if {[llength $found] == 1 && [llength [lindex $found 0 2]] == 1} {
            set values [numbers [lindex $found 0 2 0] "$key of $what"]
            for {set i 1} {$i < [llength $values]} {incr i} {
                if {[lindex $values $i] <= [lindex $values [expr {$i - 1}]]} {
                    error "garbled table: $key does not rise in $what"
                }
            }
            return $values
        }
        if {[llength $found] > 1} {
            error "garbled table: $key given twice in $what"
        }
    }
    error "garbled table: no $key in $what or its template"
}

# Read a table as rows over its first axis and columns over its second
# The keys stay transition and load whatever the axes, because the lookup reads
# those. A constraint table takes the related pin's transition as its first axis.
proc ::kit::table {library arc kind what {axes {input_net_transition total_output_net_capacitance}}} {
    variable axis_names
    set labels [lmap axis $axes {dict get $axis_names $axis}]
    set found [find $arc group $kind]
    if {[llength $found] == 0} {
        error "no $kind table in $what"
    }
    if {[llength $found] > 1} {
        error "$kind given twice in $what"
    }
    set what "$kind of $what"
    lassign [lindex $found 0] - - names body
    set name [lindex $names 0]
    if {![dict exists $library templates $name]} {
        error "no lu_table_template $name for $what"
    }
    set template [dict get $library templates $name]

    # find which index is the first axis and which the second
    set first [attribute $template variable_1 "template $name"]
    set second [attribute $template variable_2 "template $name"]
    set variables [list $first $second]
    if {[lsort $variables] ne [lsort $axes]} {
        error "template $name of $what runs over {$variables}, not [join $labels { and }]"
    }
    set rows [index $body $template index_1 $what]
    set columns [index $body $template index_2 $what]

    # read the values, one string per index_1 entry
    set values [find $body complex values]
    if {[llength $values] != 1} {
        error "garbled table: no single values in $what"
    }
    set matrix {}
    foreach row [lindex $values 0 2] {
        set numbers [numbers $row $what]
        if {[llength $numbers] != [llength $columns]} {
            error "garbled table: a row of [llength $numbers] values against [llength $columns] in index_2 of $what"
        }
        lappend matrix $numbers
    }
    if {[llength $matrix] != [llength $rows]} {
        error "garbled table: [llength $matrix] rows against [llength $rows] in index_1 of $what"
    }

    # transpose a table whose first index is the second axis
    if {$first eq [lindex $axes 0]} {
        return [dict create transition $rows load $columns values $matrix names $labels]
    }
    set turned {}
    for {set column 0} {$column < [llength $columns]} {incr column} {
        set line {}
        foreach row $matrix {
            lappend line [lindex $row $column]
        }
        lappend turned $line
    }
    return [dict create transition $columns load $rows values $turned names $labels]
}

# Find the interval of an index that holds a point, and the fraction across it
proc ::kit::bracket {axis point name what} {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$point < $first || $point > $last} {
        error "$name $point is outside the table ($first to $last) of $what"
    }
    if {[llength $axis] < 2} {
        error "garbled table: $name index of $what has one entry"
    }
    for {set i 0} {$i < [llength $axis] - 2} {incr i} {
        if {$point <= [lindex $axis [expr {$i + 1}]]} {
            break
        }
    }
    set low [lindex $axis $i]
    set high [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {($point - $low) / ($high - $low)}]]
}

# Interpolate a table bilinearly at a point of its two axes in the library's units
proc ::kit::lookup {table transition load {what "the table"}} {
    lassign [dict get $table names] first second
    lassign [bracket [dict get $table transition] $transition $first $what] row across
    lassign [bracket [dict get $table load] $load $second $what] column up
    set values [dict get $table values]
    set next_row [expr {$row + 1}]
    set next_column [expr {$column + 1}]
    set low [expr {[lindex $values $row $column] * (1 - $up) + [lindex $values $row $next_column] * $up}]
    set high [expr {[lindex $values $next_row $column] * (1 - $up) + [lindex $values $next_row $next_column] * $up}]
    return [expr {$low * (1 - $across) + $high * $across}]
}

# Give a kit cell's worst delay of one output edge, in ps, at a transition in ns and a load in fF
proc ::kit::delay {library cell output inputs kind transition load} {
    set body [cell $library $cell]
    set pin [pin $body $cell $output]
    set picoseconds [dict get $library picoseconds]
    set slew [expr {$transition * 1000.0 / $picoseconds}]
    set capacitance [expr {double($load) / [dict get $library femtofarads]}]

    # take the largest over the inputs and their arcs
    set worst ""
    foreach input $inputs {
        foreach arc [arcs $pin $cell $output $input] {
            set what "$cell $input to $output"
            set value [lookup [table $library $arc $kind $what] $slew $capacitance $what]
            set value [expr {$value * $picoseconds}]
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
    }
    if {$worst eq ""} {
        error "no inputs given for $cell"
    }
    return $worst
}

# List the outputs of a domino cell that map to kit cells of their own, or none
proc ::kit::outputs {domino} {
    variable cells
    if {![dict exists $cells $domino]} {
        error "no kit cell is mapped to $domino"
    }
    set entry [dict get $cells $domino]
    if {[dict exists $entry outputs]} {
        return [dict keys [dict get $entry outputs]]
    }
    return {}
}

# Give the kit's rise and fall delays, in ps, beside a domino cell at the reference point
proc ::kit::figures {domino {path ""} {output ""}} {
    variable cells
    variable liberty
    variable transition
    variable load
    if {$path eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so the kit's Liberty cannot be found"
        }
        set path [file join $::env(PDK_ROOT) $liberty]
    }

    # pick the kit cell of the output asked for
    set outputs [outputs $domino]
    set entry [dict get $cells $domino]
    if {[llength $outputs]} {
        if {$output ni $outputs} {
            error "$domino has outputs [join $outputs " and "], so name one of them, not {$output}"
        }
        set entry [dict get $entry outputs $output]
    } elseif {$output ne ""} {
        error "$domino has one output, so no output {$output} is mapped"
    }

    set library [library $path]
    set result {}
    foreach kind {cell_rise cell_fall} {
        lappend result [delay $library [dict get $entry cell] [dict get $entry output] \
            [dict get $entry inputs] $kind $transition $load]
    }
    return $result
}

# Read the evaluate delays a deck printed, as a dict of cell and ps
proc ::kit::evaluates {log} {
    if {![file isfile $log]} {
        error "no deck output $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*eval_([^\s=]+)\s*=(.*)$} $line -> cell value]} {
            continue
        }
        set value [string trim $value]
        if {![number $value] || $value <= 0} {
            error "eval_$cell is {$value}, not a positive delay, in $log"
        }
        if {[dict exists $found $cell]} {
            error "eval_$cell is printed twice in $log"
        }
        dict set found $cell $value
    }
    if {[dict size $found] == 0} {
        error "no eval_CELL line in $log"
    }
    return $found
}

# Name the domino cell and output of one printed evaluate delay, as eval_CELL or eval_OUTPUT_CELL
proc ::kit::owner {name} {
    variable cells
    if {[dict exists $cells $name]} {
        return [list $name ""]
    }
    if {[regexp {^([a-z0-9]+)_(.+)$} $name -> output domino] && [dict exists $cells $domino]} {
        foreach mapped [outputs $domino] {
            if {[string tolower $mapped] eq $output} {
                return [list $domino $mapped]
            }
        }
    }
    error "no kit cell is mapped to $name"
}

# Print one kit comparison: the kit's edges and the speed ratio under a name
proc ::kit::compare {name label kit evaluate rise fall} {
    variable transition
    variable load
    say "kit delays of $kit beside $label at $transition ns and $load fF"
    say [format "kit_rise_%s = %.6g" $name $rise]
    say [format "kit_fall_%s = %.6g" $name $fall]
    set speed [expr {$evaluate / max($rise, $fall)}]
    say [format "speed_%s = %.6g" $name $speed]
    return $speed
}

# Print the kit figures and the speed ratio of every cell a deck measured
proc ::kit::post {log {path ""}} {
    variable cells
    set evaluates [evaluates $log]

    # gather the cells in the order the deck printed them
    set measured {}
    dict for {name evaluate} $evaluates {
        set domino [lindex [owner $name] 0]
        if {$domino ni $measured} {
            lappend measured $domino
        }
    }

    foreach domino $measured {
        set outputs [outputs $domino]
        if {![llength $outputs]} {
            lassign [figures $domino $path] rise fall
            compare $domino $domino [dict get $cells $domino cell] [dict get $evaluates $domino] $rise $fall
            continue
        }

        # Judge a cell of two outputs by its slower ratio, each output against its own kit cell
        set worst ""
        set slowest ""
        foreach output $outputs {
            set name "[string tolower $output]_$domino"
            if {![dict exists $evaluates $name]} {
                error "no eval_$name line in $log, so $domino cannot be compared on $output"
            }
            set evaluate [dict get $evaluates $name]
            lassign [figures $domino $path $output] rise fall
            set kit [dict get $cells $domino outputs $output cell]
            set speed [compare $name "$domino $output" $kit $evaluate $rise $fall]
            if {$worst eq "" || $speed > $worst} {
                set worst $speed
            }
            if {$slowest eq "" || $evaluate > $slowest} {
                set slowest $evaluate
            }
        }

        # check the cell's own evaluate line against its slower output
        if {[dict exists $evaluates $domino]} {
            set evaluate [dict get $evaluates $domino]
            if {abs($evaluate - $slowest) > 1e-6 * $slowest} {
                error "eval_$domino is $evaluate in $log, not the slower output's $slowest"
            }
        }
        say [format "speed_%s = %.6g" $domino $worst]
    }
}

# Run as the delay bench's post script
proc ::kit::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    say "reading [file join $::env(SIGNOFF_DIR) run.log]"
    post [file join $::env(SIGNOFF_DIR) run.log]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::kit::main} message]} {
        puts stderr "kit: $message"
        exit 1
    }
}
