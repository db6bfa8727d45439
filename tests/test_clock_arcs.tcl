# Clock arcs of the committed Liberty

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches kit.tcl]
cd $root

set corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_100C_1v80 fs_100C_1v80}
set outputs {lbd_fbuf_1 X lbd_buf_1 X lbd_and2_1 X lbd_black_1 {G P}}

# Tables that a CLK arc of each timing type carries, delay and slew first,
# then the energy of the same edge
set expected {
    rising_edge {cell_rise rise_transition rise_power}
    falling_edge {cell_fall fall_transition fall_power}
}

# Arcs that no legal input can show, with the reason
set impossible {
    {lbd_buf_1 X rising_edge} "A must be low while CLK is low, so X is low when CLK rises and stays low until A rises"
}

set scratch [file join $root build tests clock_arcs_[pid]]
file delete -force $scratch
file mkdir $scratch

# Give the tables of the CLK arc of one timing type to an output, and the
# energy tables of that edge from CLK, or none when the output has no such arc
proc clock_arc {path cell output type} {
    set library [::kit::library $path]
    set pin [::kit::pin [::kit::cell $library $cell] $cell $output]
    set what "$cell CLK to $output ($type) in $path"

    # Find the one timing group of that type from CLK
    set found {}
    foreach timing [::kit::find $pin group timing] {
        set body [lindex $timing 3]
        if {[::kit::attribute $body related_pin $what] ne "CLK"} {
            continue
        }
        if {[::kit::attribute $body timing_type $what] eq $type} {
            lappend found $body
        }
    }
    if {[llength $found] > 1} {
        error "[llength $found] timing groups of $what"
    }
    if {![llength $found]} {
        return none
    }

    # List its delay and slew tables, then the energies of CLK to the output
    set tables {}
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        if {[llength [::kit::find [lindex $found 0] group $table]]} {
            lappend tables $table
        }
    }
    set edge [expr {$type eq "rising_edge" ? "rise" : "fall"}]
    foreach power [::kit::find $pin group internal_power] {
        set body [lindex $power 3]
        if {[::kit::attribute $body related_pin "an internal_power group of $cell/$output"] eq "CLK"
            && [llength [::kit::find $body group ${edge}_power]]} {
            lappend tables ${edge}_power
        }
    }
    return $tables
}

# Write a copy of a Liberty with one text replaced, which must occur
proc edited {source name old new} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    set at [string first $old $text]
    if {$at < 0} {
        error "no {$old} in $source"
    }
    set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

puts "reading a clock arc"
set typical [file join $root lib lbdomino__tt_025C_1v80.lib]
::test::equal "CLK rise of lbd_fbuf_1" {clock_arc $typical lbd_fbuf_1 X rising_edge} {cell_rise rise_transition rise_power}
::test::equal "CLK fall of lbd_black_1 to P" {clock_arc $typical lbd_black_1 P falling_edge} {cell_fall fall_transition fall_power}
set lost [edited $typical lost.lib {timing_type : "falling_edge";} {timing_type : "combinational";}]
::test::equal "arc turned into another type" {clock_arc $lost lbd_fbuf_1 X falling_edge} none
set twice [edited $typical twice.lib {timing_type : "rising_edge";} {timing_type : "falling_edge";}]
::test::fails "two arcs of one type" {clock_arc $twice lbd_fbuf_1 X falling_edge} "2 timing groups of lbd_fbuf_1 CLK to X (falling_edge)*"
set slewless [edited $typical slewless.lib {fall_transition ("delay_6x5")} {fall_slope ("delay_6x5")}]
::test::equal "arc without its slew" {clock_arc $slewless lbd_fbuf_1 X falling_edge} {cell_fall fall_power}
set untyped [edited $typical untyped.lib {timing_type : "falling_edge";} {}]
::test::fails "timing group without a type" {clock_arc $untyped lbd_fbuf_1 X falling_edge} "no timing_type in lbd_fbuf_1 CLK to X*"
set garbled [edited $typical garbled.lib {timing_type : "combinational";} {timing_type : "combinational"}]
::test::fails "garbled cell" {clock_arc $garbled lbd_buf_1 X falling_edge} "garbled Liberty: unexpected * in attribute timing_type at *garbled.lib:*"
::test::fails "no Liberty file" {clock_arc [file join $scratch none.lib] lbd_fbuf_1 X rising_edge} "no Liberty file *none.lib"
::test::fails "no such cell" {clock_arc $typical lbd_nokit_1 X rising_edge} "no cell lbd_nokit_1 in *"

# Every output of every cell needs both CLK arcs at every corner, apart
# from the arcs that no legal input can show
foreach corner $corners {
    puts "the committed Liberty at $corner"
    set path [file join $root lib lbdomino__$corner.lib]
    foreach {cell pins} $outputs {
        foreach output $pins {
            dict for {type tables} $expected {
                set name "$corner $cell CLK to $output ($type)"
                set key [list $cell $output $type]
                if {[dict exists $impossible $key]} {
                    ::test::miss $name {clock_arc $path $cell $output $type} $tables [dict get $impossible $key]
                } else {
                    ::test::equal $name {clock_arc $path $cell $output $type} $tables
                }
            }
        }
    }
}

file delete -force $scratch
::test::finish clock_arcs
