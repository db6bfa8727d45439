# Cell drawing procedures for Magic

namespace eval ::lbd {
    variable cell ""
    variable sites 0
    variable devices
    variable ports {}
    variable port_index 0
    array set devices {}

    # Kit generator gate types: standard-cell types where the kit has one,
    # so that Magic writes areaid.standardc over the cell boundary
    variable gate_types {
        sky130_fd_pr__nfet_01v8     scnfet
        sky130_fd_pr__pfet_01v8     scpfet
        sky130_fd_pr__pfet_01v8_hvt scpfethvt
        sky130_fd_pr__nfet_01v8_lvt nfetlvt
    }

    # Contact geometry, um
    variable contact 0.17
    variable contact_gap 0.06
}

# Set the box to a rectangle in um
proc ::lbd::box_um {x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        ::lbd::template::on_grid [format %.3f $value]
    }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

# Paint one rectangle
proc ::lbd::rect {layer x1 y1 x2 y2} {
    box_um [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Start a cell of a number of sites
proc ::lbd::begin {name count} {
    variable cell
    variable sites
    variable devices
    variable ports
    variable port_index
    set cell $name
    set sites $count
    set ports {}
    set port_index 0
    array unset devices
    ::lbd::template::width $count
    load $name
    snap internal
}

# Place one device from the kit generator, with its first gate centre at x
proc ::lbd::device {name model width length x {fingers 1}} {
    variable devices
    variable gate_types
    set kind [::lbd::template::row_of $model]
    set layout [::lbd::template::fingers $model $width $length $x $fingers]
    set bottom [dict get $layout bottom]
    set top [dict get $layout top]

    # Generate at the origin without gate contacts
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name w $width l $length nf $fingers m 1 guard 0 \
        topc 0 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 \
        gate_type [dict get $gate_types $model]

    # Strip the poly contacts that the generator interleaves on short fingers, keeping the
    # gates and the diffusion contacts, so that the gates can be strapped on one side
    set definition [instance list celldef $name]
    pushstack $definition
    set half [expr {$width / 2.0}]
    foreach {low high} [list $half 20 -20 -$half] {
        box -20um [format %.3fum $low] 20um [format %.3fum $high]
        erase polycont
        erase poly
    }
    foreach {low high} [list [expr {$half + 0.1}] 20 -20 [expr {-$half - 0.1}]] {
        box -20um [format %.3fum $low] 20um [format %.3fum $high]
        erase locali
    }

    # Drop the generator's own n-well, because the cell's well covers the p row
    box -20um -20um 20um 20um
    erase nwell

    # Check the generator's diffusion against the template's arithmetic
    select top cell
    lassign [box values] local_x1 local_y1 local_x2 local_y2
    set centre_x [expr {($x + [lindex [dict get $layout gates] end]) / 2.0}]
    set drawn [expr {($local_x2 - $local_x1) * 0.005}]
    set expected [expr {[dict get $layout right] - [dict get $layout left]}]
    if {abs($drawn - $expected) > 1e-6} {
        popstack
        error "gencell drew $name [format %.3f $drawn] um long, the template expects [format %.3f $expected] um"
    }
    popstack

    # Move the generator's origin to the centre of the fingers in the row
    select cell $name
    set centre_y [expr {($bottom + $top) / 2.0}]
    move to [format %.3fum [expr {$centre_x + $local_x1 * 0.005}]] \
        [format %.3fum [expr {$centre_y + $local_y1 * 0.005}]]
    select clear
    flatten -doinplace $name

    # Give every gate its 0.13 um end cap past the diffusion on both sides
    set half [expr {$length / 2.0}]
    foreach gate [dict get $layout gates] {
        rect poly [expr {$gate - $half}] [expr {$bottom - 0.13}] [expr {$gate + $half}] $bottom
        rect poly [expr {$gate - $half}] $top [expr {$gate + $half}] [expr {$top + 0.13}]
    }

    # Record the terminals for the wiring
    set strips [dict get $layout strips]
    set devices($name) [dict create kind $kind model $model width $width length $length \
        fingers $fingers gate $x gates [dict get $layout gates] strips $strips \
        left [dict get $layout left] right [dict get $layout right] \
        source [lindex $strips 0] drain [lindex $strips end] \
        bottom $bottom top $top]
    return $name
}

# Look up a recorded device figure
proc ::lbd::at {name key} {
    variable devices
    if {![info exists devices($name)]} {
        error "no device named '$name' in cell $::lbd::cell"
    }
    return [dict get $devices($name) $key]
}

# Run every finger's gate poly to a bar at y, with a contact at x
#
# x defaults to the first gate, and the bar runs on to x where x lies past the fingers.
# contact is the y of the contact: the bar's own y by default, another y for a poly
# riser from the bar at x, or "none" for a bar whose net reaches its contact elsewhere.
proc ::lbd::gate {name y {x ""} {contact ""}} {
    set gates [at $name gates]
    set length [at $name length]
    set half [expr {$length / 2.0}]
    if {$x eq ""} {
        set x [lindex $gates 0]
    }
    if {$contact eq ""} {
        set contact $y
    }
    set bottom [at $name bottom]
    set top [at $name top]
    if {$y > $bottom - 1e-9 && $y < $top + 1e-9} {
        error "gate bar of $name at y $y lies on its diffusion"
    }
    set edge [expr {$y > $top ? $top : $bottom}]

    # Poly stems, then the bar that joins them and runs on to x
    foreach gate $gates {
        rect poly [expr {$gate - $half}] $edge [expr {$gate + $half}] $y
    }
    set low [expr {min([lindex $gates 0], $x)}]
    set high [expr {max([lindex $gates end], $x)}]
    if {$high - $low > 1e-9} {
        rect poly [expr {$low - 0.075}] [expr {$y - 0.075}] [expr {$high + 0.075}] [expr {$y + 0.075}]
    }
    if {$contact eq "none"} {
        return [list $x $y]
    }

    # Riser from the bar where the contact lies off it, as wide as the contact's poly
    if {abs($contact - $y) > 1e-9} {
        rect poly [expr {$x - 0.135}] $y [expr {$x + 0.135}] $contact
    }

    # Contact: poly 0.05 past it sideways and 0.08 along the stem, li1 0.08 past it sideways
    set left [expr {$x - 0.135}]
    set right [expr {$x + 0.135}]

    # Fill out to the stems on either side of a contact on the bar, so that no poly notch is left
    if {abs($contact - $y) < 1e-9} {
        foreach gate $gates {
            set gap [expr {$left - ($gate + $half)}]
            if {$gap > 1e-9 && $gap < 0.21 - 1e-9} {
                set left [expr {$gate - $half}]
            }
            set gap [expr {($gate - $half) - $right}]
            if {$gap > 1e-9 && $gap < 0.21 - 1e-9} {
                set right [expr {$gate + $half}]
            }
        }
    }
    rect poly $left [expr {$contact - 0.165}] $right [expr {$contact + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$contact - 0.085}] [expr {$x + 0.085}] [expr {$contact + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$contact - 0.085}] [expr {$x + 0.165}] [expr {$contact + 0.085}]
    return [list $x $contact]
}

# Join the gates of an nfet and the pfet above it with poly stems, where they share a column
proc ::lbd::link {lower upper} {
    if {[at $lower kind] ne "n" || [at $upper kind] ne "p"} {
        error "$lower must be an nfet below the pfet $upper"
    }
    set half [expr {min([at $lower length], [at $upper length]) / 2.0}]
    set joined 0
    foreach gate [at $lower gates] {
        if {[lsearch -real [at $upper gates] $gate] < 0} {
            continue
        }
        rect poly [expr {$gate - $half}] [at $lower top] [expr {$gate + $half}] [at $upper bottom]
        incr joined
    }
    if {$joined == 0} {
        error "no gate of $lower ([at $lower gates]) shares a column with $upper ([at $upper gates])"
    }
}

# Draw the output stage, returning the columns of its nets
#
# The NMOS sleep fingers (MSN) share their last strip with four pull-down fingers (MDN),
# and four pull-up fingers (MUP) stand over MDN on shared gate columns. An odd number
# of sleep fingers starts on a VGND strip, an even number on sn.
proc ::lbd::output_stage {sleep_fingers down_width up_width {x 0.52}} {
    device MSN sky130_fd_pr__nfet_01v8 $down_width 0.15 $x $sleep_fingers
    set first [expr {[lindex [at MSN strips] end] + [dict get [::lbd::template::finger_geometry 0.15 4] contact]}]
    device MDN sky130_fd_pr__nfet_01v8 $down_width 0.15 [format %.3f $first] 4
    device MUP sky130_fd_pr__pfet_01v8 $up_width 0.15 [format %.3f $first] 4

    # Sort the sleep strips into VGND and sn
    set ground {}
    set sn {}
    set index 0
    foreach strip [at MSN strips] {
        if {($index + $sleep_fingers) % 2} {
            lappend ground $index
        } else {
            lappend sn $strip
        }
        incr index
    }
    lappend sn {*}[lmap {one two} [lrange [at MDN strips] 2 end] {set one}]
    set sleep_b [strip MSN [expr {$sleep_fingers - 1}]]
    set dyn [strip MDN 2]
    set outputs [list [strip MDN 1] [strip MDN 3]]

    # Gates: SLEEP_B and dyn contacts between the rows
    gate MSN 1.165 $sleep_b
    link MDN MUP
    gate MDN 1.165 $dyn
    mcon $dyn 1.165

    # Supplies
    strap MSN $ground VGND
    strap MUP {0 2 4} VPWR

    # sn on met1 below, X from each pull-down drain up to its pull-up drain
    foreach strip $sn {
        mcon $strip 0.60
    }
    m1 [lindex $sn 0] 0.60 [lindex $sn end] 0.60
    foreach strip $outputs {
        li $strip 0.70 $strip 2.20
        mcon $strip 2.20
    }
    return [dict create sleep_b $sleep_b dyn $dyn outputs $outputs right [at MDN right]]
}

# Give the x of one of a device's diffusion strips, counted from the left
proc ::lbd::strip {name index} {
    set strips [at $name strips]
    if {![string is integer -strict $index] || $index < 0 || $index >= [llength $strips]} {
        error "device $name has strips 0 to [expr {[llength $strips] - 1}], not '$index'"
    }
    return [lindex $strips $index]
}

# Draw an li1 or met1 path of rectangles through a list of points
proc ::lbd::path {layer width points} {
    set half [expr {$width / 2.0}]
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "a path needs two or more points, not '$points'"
    }
    foreach {x y} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} { break }
        if {abs($x - $x2) > 1e-9 && abs($y - $y2) > 1e-9} {
            error "path segment $x,$y to $x2,$y2 is not Manhattan"
        }
        rect $layer [expr {min($x, $x2) - $half}] [expr {min($y, $y2) - $half}] \
            [expr {max($x, $x2) + $half}] [expr {max($y, $y2) + $half}]
    }
}

# li1 and met1 wires of the customary widths
proc ::lbd::li {args} {
    path locali 0.17 $args
}
proc ::lbd::m1 {args} {
    path metal1 0.14 $args
}

# Contact from li1 to met1
proc ::lbd::mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Strap diffusion strips to a rail; a strip is left, right or an index from the left
proc ::lbd::strap {name sides rail} {
    set y [expr {[at $name kind] eq "n" ? [at $name top] : [at $name bottom]}]
    set end [expr {$rail eq "VGND" ? 0.0 : $::lbd::template::height}]
    foreach side $sides {
        switch -- $side {
            left { set x [strip $name 0] }
            right { set x [lindex [at $name strips] end] }
            default { set x [strip $name $side] }
        }
        rect locali [expr {$x - 0.085}] [expr {min($y, $end)}] [expr {$x + 0.085}] [expr {max($y, $end)}]
    }
}

# Label a net at a point of a layer
proc ::lbd::label_at {net layer x y} {
    box_um [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    label $net FreeSans 0.1um 0 0 0 c $layer
}

# Record a signal pin; finish labels it, so that port numbers follow the schematic's order
proc ::lbd::pin {net direction x y} {
    variable ports
    if {$direction ni {input output}} {
        error "pin $net must be an input or an output, not '$direction'"
    }
    lappend ports [list $net $direction $x $y]
}

# Make the label under the box a numbered port, and check that it took
#
# Magic only prints a message when it refuses a port command (for example "Exactly one
# label may be present under the cursor box" while a second label lies under the box),
# and the build goes on. The port is therefore read back by name, so that a refusal
# fails the build instead of leaving a pin with no direction or use in the LEF.
proc ::lbd::port_here {net layer class use} {
    variable cell
    variable port_index
    label $net FreeSans 0.1um 0 0 0 c $layer
    incr port_index
    port make $port_index
    port class $class
    port use $use

    # Read the port back
    set wanted [list $port_index $class $use]
    set taken [list [port $net index] [port $net class] [port $net use]]
    if {$taken ne $wanted} {
        lassign $taken index_taken class_taken use_taken
        error "Magic refused a port command for pin $net of $cell, which reads index\
            '$index_taken', class '$class_taken' and use '$use_taken' instead of\
            $port_index, $class and $use: no other label may lie under the pin's box"
    }
}

# Label an inner node with its schematic name, so that benches can probe it
proc ::lbd::node {net x y} {
    label_at $net locali $x $y
}

# Draw the shared frame, label the supplies and write every view
proc ::lbd::finish {folder} {
    variable cell
    variable sites
    variable ports
    variable devices
    variable port_index
    set width [::lbd::template::width $sites]
    set height $::lbd::template::height

    # Refuse a device outside the cell or a column that breaks the threshold-layer rule
    ::lbd::template::check_fit $sites [array get devices]
    ::lbd::template::check_columns [array get devices]

    # Rails, wells and rail contacts
    foreach shape [::lbd::template::frame $sites] {
        lassign $shape layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach x [::lbd::template::rail_contacts $sites] {
        foreach y [list 0.0 $height] {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    # Ports in the kit's order: inputs, supplies and bias, then outputs
    foreach entry $ports {
        lassign $entry net direction x y
        if {$direction eq "input"} {
            box_um [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            port_here $net locali input signal
        }
    }
    foreach entry [::lbd::template::supply_ports $sites] {
        lassign $entry net layer use x1 y1 x2 y2
        box_um $x1 $y1 $x2 $y2
        port_here $net $layer bidirectional $use
    }
    foreach entry $ports {
        lassign $entry net direction x y
        if {$direction eq "output"} {
            box_um [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            port_here $net locali output signal
        }
    }

    # Abutment box, in Magic's internal units as the box reports them
    box_um 0 0 $width $height
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"

    # Layout view
    select top cell
    set here [pwd]
    file mkdir $folder/mag $folder/gds $folder/lef
    cd $folder/mag
    save $cell
    cd $here

    # Implant and threshold layers go in as mask hints through the saved file,
    # because this Magic drops them when the property command sets them. On the
    # reload Magic warns that a hint's count of values is not divisible by four;
    # the GDS it then writes still holds every hint rectangle.
    add_hints $folder/mag/$cell.mag [::lbd::template::implants $sites [array get devices]]
    cd $folder/mag
    flush $cell
    cd $here

    # Stream and abstract, written from inside each folder so that the cell keeps its name
    foreach {kind command} {gds {gds write} lef {lef write}} {
        cd $folder/$kind
        {*}$command $cell
        cd $here
    }
}

# Add mask hint rectangles, given in um, to a saved layout
proc ::lbd::add_hints {path hints} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {\nmagscale 1 2\n} $text]} {
        error "$path is not written at magscale 1 2, so 5 nm hints cannot be added"
    }
    set lines {}
    foreach hint $hints {
        lassign $hint layer x1 y1 x2 y2
        set values {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend values [expr {round([::lbd::template::on_grid [format %.3f $value]] * 200)}]
        }
        dict lappend lines $layer {*}$values
    }
    set block ""
    dict for {layer values} $lines {
        append block "string MASKHINTS_$layer [join $values]\n"
    }
    if {![string match "*<< properties >>*" $text]} {
        set text [string map [list "<< end >>" "<< properties >>\n<< end >>"] $text]
    }
    set text [string map [list "<< end >>" "$block<< end >>"] $text]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Draw a two-output stage, returning the columns of its nets
#
# Two pull-down fingers for each output stand either side of one NMOS sleep device of an
# even number of fingers, so that every end strip of the diffusion is sn, and a pull-up of
# two fingers stands over each pull-down on shared gate columns. Each dynamic contact sits
# at the outer end of its pull-down, away from the sleep device's bar.
proc ::lbd::output_pair {left right sleep_fingers down_width up_width {x 0.96}} {
    if {![string is integer -strict $sleep_fingers] || $sleep_fingers < 2 || $sleep_fingers % 2} {
        error "the shared NMOS sleep device needs an even number of fingers, not '$sleep_fingers'"
    }
    set contact [dict get [::lbd::template::finger_geometry 0.15 2] contact]
    device MDN$left sky130_fd_pr__nfet_01v8 $down_width 0.15 $x 2
    device MUP$left sky130_fd_pr__pfet_01v8 $up_width 0.15 $x 2
    set first [format %.3f [expr {[lindex [at MDN$left strips] end] + $contact}]]
    device MSN sky130_fd_pr__nfet_01v8 $down_width 0.15 $first $sleep_fingers
    set first [format %.3f [expr {[lindex [at MSN strips] end] + $contact}]]
    device MDN$right sky130_fd_pr__nfet_01v8 $down_width 0.15 $first 2
    device MUP$right sky130_fd_pr__pfet_01v8 $up_width 0.15 $first 2

    # Sort the strips: sn at every even strip of the diffusion, VGND at the odd sleep strips
    set sn [list [strip MDN$left 0] [strip MDN$left 2]]
    set ground {}
    for {set index 1} {$index < $sleep_fingers} {incr index 2} {
        lappend ground $index
        lappend sn [strip MSN [expr {$index + 1}]]
    }
    lappend sn [strip MDN$right 2]
    set dyn_left [strip MDN$left 0]
    set dyn_right [strip MDN$right 2]
    set sleep_b [strip MSN 1]

    # Gates: dynamic contacts at the outer ends, SLEEP_B on the sleep bar
    link MDN$left MUP$left
    link MDN$right MUP$right
    gate MDN$left 1.165 $dyn_left
    gate MDN$right 1.165 $dyn_right
    gate MSN 1.165 $sleep_b

    # Supplies
    strap MSN $ground VGND
    strap MUP$left {0 2} VPWR
    strap MUP$right {0 2} VPWR

    # sn on met1 low in the row, each output from its pull-down drain up to its pull-up drain
    foreach strip $sn {
        mcon $strip 0.52
    }
    m1 [lindex $sn 0] 0.52 [lindex $sn end] 0.52
    set outputs {}
    foreach name [list MDN$left MDN$right] {
        set strip [strip $name 1]
        li $strip 0.70 $strip 2.20
        lappend outputs $strip
    }
    return [dict create sleep_b $sleep_b dyn_left $dyn_left dyn_right $dyn_right \
        out_left [lindex $outputs 0] out_right [lindex $outputs 1] right [at MDN$right right]]
}
