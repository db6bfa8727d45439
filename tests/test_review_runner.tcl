# Review deck runner tests

set root [file normalize [file dirname [info script]]/..]
source $root/tests/harness.tcl
source $root/tcl/cdl.tcl
set cases $root/tests/cases/review
set scratch [file join $root build tests runner_[pid]]

# Run the runner on one deck, giving its exit status and FAIL lines
proc run_deck {args} {
    global root scratch
    set status [catch {exec $root/benches/review/run $scratch {*}$args 2>@1} output]
    return [list $status [lmap line [split $output \n] {
        if {![string match "*FAIL*" $line]} continue
        string trim $line
    }]]
}

# Read one subcircuit of a SPICE file as {ports devices}
proc read_spice_cell {path cell} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text " " text
    set ports {}
    set devices {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                if {$found} {
                    error "$path holds $cell twice"
                }
                set inside 1
                set found 1
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }

        # Split a device line into nets, model and parameters
        if {![regexp {^([Xx]\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([^\s=]+)(.*)$} $line -> instance drain gate source bulk model rest]} {
            error "$path: cannot read the line '$line' in $cell"
        }
        set sizes {}
        set rest [string trim $rest]
        while {$rest ne ""} {
            if {![regexp {^([A-Za-z]+)=(\{[^\{\}]*\}|[^\s\{\}]+)\s*(.*)$} $rest -> key value rest]} {
                error "$path: cannot read '$rest' on the line of $instance"
            }
            dict set sizes [string tolower $key] $value
        }
        if {[dict exists $devices $instance]} {
            error "$path: $instance appears twice in $cell"
        }
        dict set devices $instance [dict merge [dict create drain $drain gate $gate source $source bulk $bulk model $model] \
            [::lbd::cdl::sizes $path $instance $sizes junctions]]
    }
    if {!$found} {
        error "$path has no subcircuit $cell"
    }
    if {$inside} {
        error "$path: $cell has no .ends"
    }
    return [list $ports $devices]
}

# List every difference between a schematic and its subcircuit in a SPICE file.
# Device MNAME of the schematic is XNAME in the SPICE file.
proc schematic_differences {path schematic} {
    lassign [::lbd::cdl::read $schematic] cell ports devices
    lassign [read_spice_cell $path $cell] written_ports written
    set differences {}
    if {$written_ports ne $ports} {
        lappend differences "$cell ports are '$written_ports', the schematic has '$ports'"
    }

    # Compare each schematic device with its copy
    foreach {instance device} $devices {
        set name X$instance
        if {![dict exists $written $name]} {
            lappend differences "$cell has no $name"
            continue
        }
        set copy [dict get $written $name]
        foreach key {drain gate source bulk model} {
            if {[dict get $copy $key] ne [dict get $device $key]} {
                lappend differences "$cell $name $key is [dict get $copy $key], the schematic has [dict get $device $key]"
            }
        }
        foreach key {w l} {
            if {abs([dict get $copy $key] - [dict get $device $key]) > 1e-9} {
                lappend differences "$cell $name [string toupper $key] is [dict get $copy $key], the schematic has [dict get $device $key]"
            }
        }
        if {[dict get $copy m] != [dict get $device m]} {
            lappend differences "$cell $name m is [dict get $copy m], the schematic has [dict get $device m]"
        }
        foreach key {ad as pd ps} {
            set mine [expr {[dict exists $device junctions $key] ? [dict get $device junctions $key] : ""}]
            set theirs [expr {[dict exists $copy junctions $key] ? [dict get $copy junctions $key] : ""}]
            if {$mine eq "" && $theirs eq ""} {
                continue
            }
            if {$mine eq "" || $theirs eq "" || abs($mine - $theirs) > 1e-9} {
                lappend differences "$cell $name [string toupper $key] is '$theirs', the schematic has '$mine'"
            }
        }
    }

    # Report devices the schematic does not have
    foreach name [dict keys $written] {
        if {![dict exists $devices [string range $name 1 end]]} {
            lappend differences "$cell $name is not in the schematic"
        }
    }
    return $differences
}

puts "review runner: written decks"
::test::equal "a deck that prints a number passes" {run_deck $cases/fine.sp} {0 {}}
::test::equal "its figure is kept" {
    set file [open $scratch/fine.figures]
    string trim [read $file][close $file]
} {level = 1.5}
::test::equal "a failed measurement fails" {lindex [run_deck $cases/failed_measure.sp] 0} 1
::test::equal "a word as a figure fails" {lindex [lindex [run_deck $cases/text_figure.sp] 1] 0} {FAIL  unparsed figure: level = high}
::test::equal "no figure fails" {run_deck $cases/silent.sp} {1 {{FAIL  no figures printed}}}
::test::equal "a missing deck fails" {lindex [run_deck $cases/none.sp] 0} 1
::test::equal "a missing kit fails" {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch/nokit
    set result [run_deck $cases/fine.sp]
    set ::env(PDK_ROOT) $saved
    set result
} [list 1 [list "FAIL  missing $scratch/nokit/sky130A/libs.tech/combined/sky130.lib.spice"]]

puts "review runner: buffers of the device file against their schematics"
set fbuf $root/cells/lbd_fbuf_1/lbd_fbuf_1.cdl
set buf $root/cells/lbd_buf_1/lbd_buf_1.cdl
foreach schematic [list $fbuf $buf] {
    ::test::equal "[file tail $schematic]: cells.spice equals it" {schematic_differences $root/benches/review/cells.spice $schematic} {}
}
::test::equal "evaluate L 0.005 um longer fails" {schematic_differences $cases/resized.spice $fbuf} \
    {{lbd_fbuf_1 XMEVAL L is 0.155, the schematic has 0.15}}
::test::equal "the other buffer of that file still passes" {schematic_differences $cases/resized.spice $buf} {}
::test::equal "pull-up W 0.005 um narrower fails" {schematic_differences $cases/narrowed.spice $buf} \
    {{lbd_buf_1 XMUP W is 0.615, the schematic has 0.62}}
::test::equal "one evaluate finger fewer fails" {schematic_differences $cases/fewer_fingers.spice $fbuf} \
    {{lbd_fbuf_1 XMEVAL m is 5, the schematic has 6}}
::test::equal "a second finger on a single device fails" {schematic_differences $cases/added_finger.spice $buf} \
    {{lbd_buf_1 XMKS m is 2, the schematic has 1}}
::test::equal "evaluate drain area 0.0001 um2 larger fails" {schematic_differences $cases/wrong_area.spice $fbuf} \
    {{lbd_fbuf_1 XMEVAL AD is '0.09745', the schematic has '0.09735'}}
::test::equal "a keeper without its source perimeter fails" {schematic_differences $cases/no_perimeter.spice $fbuf} \
    {{lbd_fbuf_1 XMKEEP PS is '', the schematic has '1.13'}}
::test::fails "a garbled junction fails" {schematic_differences $cases/garbled_junction.spice $fbuf} "*XMUP has PD '{0.99*junction}', not a number times junctions"
::test::equal "sleep device source moved fails" {schematic_differences $cases/rewired.spice $buf} \
    {{lbd_buf_1 XMSN source is VPWR, the schematic has VGND}}
::test::equal "pull-up model changed fails" {schematic_differences $cases/remodelled.spice $buf} \
    {{lbd_buf_1 XMUP model is sky130_fd_pr__pfet_01v8_hvt, the schematic has sky130_fd_pr__pfet_01v8}}
::test::equal "SLEEP and SLEEP_B swapped in the ports fails" {schematic_differences $cases/reordered.spice $buf} \
    {{lbd_buf_1 ports are 'CLK A SLEEP_B SLEEP VGND VNB VPB VPWR X', the schematic has 'CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X'}}
::test::equal "a missing foot fails" {schematic_differences $cases/missing_device.spice $fbuf} \
    {{lbd_fbuf_1 has no XMFOOT}}
::test::equal "a foot added to the footless buffer fails" {schematic_differences $cases/extra_device.spice $buf} \
    {{lbd_buf_1 XMFOOT is not in the schematic}}
::test::fails "a device written twice fails" {schematic_differences $cases/repeated_device.spice $buf} "*XMKS appears twice in lbd_buf_1"
::test::fails "a garbled W fails" {schematic_differences $cases/garbled_size.spice $buf} "*XMEVAL has no positive W"
::test::fails "a garbled finger count fails" {schematic_differences $cases/garbled_fingers.spice $buf} "*XMUP has no whole finger count m"
::test::fails "no fingers in the schematic fails" {schematic_differences $root/benches/review/cells.spice $cases/no_fingers.cdl} \
    "*MEVAL has no whole finger count m"
::test::fails "an unreadable line fails" {schematic_differences $cases/garbled_line.spice $buf} "*cannot read the line 'MMEVAL*"
::test::fails "a missing .ends fails" {schematic_differences $cases/no_ends.spice $buf} "*lbd_buf_1 has no .ends"
::test::fails "a missing subcircuit fails" {schematic_differences $cases/narrowed.spice $fbuf} "*has no subcircuit lbd_fbuf_1"
::test::fails "a missing device file fails" {schematic_differences $cases/none.spice $buf} "*no such file*"
::test::fails "a missing schematic fails" {schematic_differences $root/benches/review/cells.spice $cases/none.cdl} "*no such file*"

file delete -force $scratch
::test::finish review_runner
