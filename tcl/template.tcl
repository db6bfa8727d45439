# Row template geometry
#
# Plain Tcl, so that tclsh can test it without Magic. Every length is in um,
# and every figure is a multiple of the 5 nm manufacturing grid.

namespace eval ::lbd::template {
    variable site 0.46
    variable height 2.72
    variable grid 0.005

    # Rails
    variable rail_metal1 0.48
    variable rail_li1 0.17
    variable mcon 0.17

    # Bias labels, 0.62 um in from the cell edge of their rail
    variable bias_inset 0.62

    # Wells, shaped as in the kit's rows so that neighbours merge
    variable nwell_bottom 1.305
    variable nwell_overhang 0.19

    # Device rows, as {model edge line widest}: the diffusion rests on the line (bottom) or hangs
    # from it (top). The lvt nfets sit higher, so that LVTN stays 0.19 um clear of the
    # bottom edge, and the plain pfet sits low, so that HVTP can pass over it along the
    # top edge, as every row of the kit's cells has HVTP there.
    # Widest lvt finger and hvt finger in one column together (design review R17)
    variable column_limit 1.375

    variable rows {
        sky130_fd_pr__nfet_01v8     {bottom 0.275 0.65}
        sky130_fd_pr__nfet_01v8_lvt {bottom 0.37  0.59}
        sky130_fd_pr__pfet_01v8_hvt {top    2.445 0.96}
        sky130_fd_pr__pfet_01v8     {bottom 1.485 0.66}
    }
}

# Snap a length to the manufacturing grid, failing where it is off grid
proc ::lbd::template::on_grid {value} {
    variable grid
    if {![string is double -strict $value]} {
        error "not a length: '$value'"
    }
    set steps [expr {round($value / $grid)}]
    if {abs($steps * $grid - $value) > 1e-6} {
        error "length $value is off the $grid um grid"
    }
    return [format %.3f [expr {$steps * $grid}]]
}

# Width of a cell of a number of sites
proc ::lbd::template::width {sites} {
    variable site
    if {![string is integer -strict $sites] || $sites < 1} {
        error "a cell is a whole number of sites, not '$sites'"
    }
    return [format %.3f [expr {$sites * $site}]]
}

# Number of sites in a width, which must be an exact multiple of the site
proc ::lbd::template::sites {width} {
    variable site
    if {![string is double -strict $width] || $width <= 0} {
        error "not a cell width: '$width'"
    }
    set count [expr {round($width / $site)}]
    if {$count < 1 || abs($count * $site - $width) > 1e-6} {
        error "width $width is not a multiple of the $site um site"
    }
    return $count
}

# Rectangles shared by every cell, as {layer x1 y1 x2 y2} in um
proc ::lbd::template::frame {sites} {
    variable height
    variable rail_metal1
    variable rail_li1
    variable nwell_bottom
    variable nwell_overhang
    set width [width $sites]
    set shapes {}

    # Rails on met1 and li1, centred on the cell edges
    foreach {net centre} [list VGND 0.0 VPWR $height] {
        lappend shapes [list metal1 0 [expr {$centre - $rail_metal1 / 2}] $width [expr {$centre + $rail_metal1 / 2}] $net]
        lappend shapes [list locali 0 [expr {$centre - $rail_li1 / 2}] $width [expr {$centre + $rail_li1 / 2}] $net]
    }

    # N-well over the upper part, past both side edges and the top
    lappend shapes [list nwell [expr {-$nwell_overhang}] $nwell_bottom \
        [expr {$width + $nwell_overhang}] [expr {$height + $nwell_overhang}] VPB]

    # P-well under the lower part, for the substrate label
    lappend shapes [list pwell 0 0 $width $nwell_bottom VNB]
    return [lmap shape $shapes {
        lassign $shape layer x1 y1 x2 y2 net
        list $layer [on_grid [format %.3f $x1]] [on_grid [format %.3f $y1]] \
            [on_grid [format %.3f $x2]] [on_grid [format %.3f $y2]] $net
    }]
}

# Supply and bias ports in the kit's order, as {net layer use x1 y1 x2 y2} in um
#
# A rail is labelled over its whole met1 box, so each bias label is kept inside its
# well and clear of the rail boxes. Magic refuses port class and port use while a
# second label lies under a port's box.
proc ::lbd::template::supply_ports {sites} {
    variable height
    variable rail_metal1
    variable bias_inset
    set width [width $sites]
    set half [expr {$rail_metal1 / 2}]
    set ports {}
    foreach {net layer use centre} [list \
            VGND metal1 ground 0.0 \
            VNB pwell ground $bias_inset \
            VPB nwell power [expr {$height - $bias_inset}] \
            VPWR metal1 power $height] {
        if {$layer eq "metal1"} {
            set box [list 0 [expr {$centre - $half}] $width [expr {$centre + $half}]]
        } else {
            set box [list 0.145 [expr {$centre - 0.085}] 0.315 [expr {$centre + 0.085}]]
        }
        lappend ports [list $net $layer $use {*}[lmap value $box {on_grid [format %.3f $value]}]]
    }
    return $ports
}

# Centres of the rail contacts, one in the middle of each site
proc ::lbd::template::rail_contacts {sites} {
    variable site
    set width [width $sites]
    set centres {}
    for {set index 0} {$index < $sites} {incr index} {
        lappend centres [format %.3f [expr {($index + 0.5) * $site}]]
    }
    return $centres
}

# Row entry of a kit device model
proc ::lbd::template::row_of_model {model} {
    variable rows
    if {![dict exists $rows $model]} {
        error "unknown device model '$model'"
    }
    return [dict get $rows $model]
}

# Row of a kit device model, n or p
proc ::lbd::template::row_of {model} {
    row_of_model $model
    return [expr {[string match sky130_fd_pr__nfet_* $model] ? "n" : "p"}]
}

# Check a device's finger size and count against the row it must fit in
proc ::lbd::template::check_device {model width length {fingers 1}} {
    lassign [row_of_model $model] edge line most
    foreach {name value} [list W $width L $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "device $name is not a length: '$value'"
        }
        on_grid $value
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "finger count '$fingers' is not a positive whole number"
    }
    if {$width < 0.42 - 1e-9} {
        error "device W $width is under the 0.42 um that every model here bins"
    }
    if {$width > $most + 1e-9} {
        error "device W $width is over the $most um that a $model holds in one finger"
    }
    if {$length < 0.15 - 1e-9} {
        error "device L $length is under the 0.15 um minimum"
    }
    return ok
}

# Round a length up onto the manufacturing grid
proc ::lbd::template::grid_up {value} {
    variable grid
    return [format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

# Gate pitch and diffusion reach of a gencell device, in um
#
# The generator stretches short gates to 0.185 um of pitch allowance once there are
# two or more fingers, and puts each diffusion contact 0.145 um past that edge.
proc ::lbd::template::finger_geometry {length fingers} {
    set half [expr {$length / 2.0}]
    if {$fingers > 1 && $half < 0.0925} {
        set half 0.0925
    }
    set contact [grid_up [expr {$half + 0.145}]]
    set reach [grid_up [expr {$half + 0.29}]]
    return [dict create pitch [format %.3f [expr {2 * $contact}]] contact $contact reach $reach]
}

# Gate centres, strip contact centres and diffusion extent of a device whose first gate is at x
proc ::lbd::template::fingers {model width length x {fingers 1}} {
    check_device $model $width $length $fingers
    set geometry [finger_geometry $length $fingers]
    set pitch [dict get $geometry pitch]
    set contact [dict get $geometry contact]
    set gates {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend gates [format %.3f [expr {$x + $index * $pitch}]]
    }
    set strips [list [format %.3f [expr {$x - $contact}]]]
    foreach gate $gates {
        lappend strips [format %.3f [expr {$gate + $contact}]]
    }
    set reach [dict get $geometry reach]
    lassign [device_span $model $width] bottom top
    return [dict create gates $gates strips $strips pitch $pitch \
        left [format %.3f [expr {$x - $reach}]] right [format %.3f [expr {[lindex $gates end] + $reach}]] \
        bottom $bottom top $top]
}

# Check that every device's diffusion lies inside the cell, half a diffusion space from each side
proc ::lbd::template::check_fit {sites devices} {
    set width [width $sites]
    foreach {name device} $devices {
        lassign [diffusion_x $device] left right
        if {$left < 0.135 - 1e-9 || $right > $width - 0.135 + 1e-9} {
            error "device $name spans [format %.3f $left] to [format %.3f $right] um and does not fit the [format %.3f $width] um cell"
        }
    }
    return ok
}

# Check the column rule: an lvt nfet finger and an hvt pfet finger over it, together
proc ::lbd::template::check_columns {devices} {
    variable column_limit
    foreach {low lvt} $devices {
        if {[dict get $lvt model] ne "sky130_fd_pr__nfet_01v8_lvt"} {
            continue
        }
        lassign [diffusion_x $lvt] low_left low_right
        foreach {high hvt} $devices {
            if {[dict get $hvt model] ne "sky130_fd_pr__pfet_01v8_hvt"} {
                continue
            }
            lassign [diffusion_x $hvt] high_left high_right
            if {$high_left >= $low_right - 1e-9 || $high_right <= $low_left + 1e-9} {
                continue
            }
            set total [expr {[dict get $lvt width] + [dict get $hvt width]}]
            if {$total > $column_limit + 1e-9} {
                error "lvt $low ([dict get $lvt width] um) under hvt $high ([dict get $hvt width] um) is [format %.3f $total] um in one column, over $column_limit um"
            }
        }
    }
    return ok
}

# Diffusion bottom and top of a device in its row
proc ::lbd::template::device_span {model width} {
    lassign [row_of_model $model] edge line most
    if {$edge eq "bottom"} {
        return [list [format %.3f $line] [format %.3f [expr {$line + $width}]]]
    }
    return [list [format %.3f [expr {$line - $width}]] [format %.3f $line]]
}

# Diffusion extent of a recorded device along x
proc ::lbd::template::diffusion_x {device} {
    if {[dict exists $device left]} {
        return [list [dict get $device left] [dict get $device right]]
    }
    set half [expr {[dict get $device length] / 2.0 + 0.29}]
    set gate [dict get $device gate]
    return [list [expr {$gate - $half}] [expr {$gate + $half}]]
}

# LVTN round one lvt nfet, as {x1 y1 x2 y2}
proc ::lbd::template::lvtn_box {device} {
    lassign [diffusion_x $device] left right
    return [list [expr {$left - 0.18}] [expr {[dict get $device bottom] - 0.18}] \
        [expr {$right + 0.18}] [expr {[dict get $device top] + 0.18}]]
}

# Lowest edge of HVTP along each stretch of the band, as {x1 x2 bottom}
#
# HVTP covers the upper band from 1.25 um to the top edge, as in every row of the kit's
# cells. It is notched from below round each plain pfet, and kept 0.38 um from LVTN.
proc ::lbd::template::hvtp_skyline {width notches} {
    set edges [list 0.0 $width]
    foreach notch $notches {
        lappend edges {*}[lrange $notch 0 1]
    }
    set edges [lsort -real -unique [lmap edge $edges {expr {min(max($edge, 0.0), $width)}}]]
    set stretches {}
    foreach x1 [lrange $edges 0 end-1] x2 [lrange $edges 1 end] {
        set bottom 1.25
        foreach notch $notches {
            lassign $notch low high top
            if {$low < $x2 - 1e-9 && $high > $x1 + 1e-9} {
                set bottom [expr {max($bottom, $top)}]
            }
        }
        if {[llength $stretches] && abs([lindex $stretches end 2] - $bottom) < 1e-9} {
            lset stretches end 1 $x2
        } else {
            lappend stretches [list $x1 $x2 $bottom]
        }
    }
    return $stretches
}

# Join notches that do not overlap but leave less than 0.38 um of full-depth HVTP between them
proc ::lbd::template::merge_notches {notches} {
    set merged {}
    foreach notch [lsort -real -index 0 $notches] {
        lassign $notch low high top
        set gap [expr {[llength $merged] ? $low - [lindex $merged end 1] : -1}]
        if {$gap >= 0 && $gap < 0.38 - 1e-9} {
            lassign [lindex $merged end] last_low last_high last_top
            lset merged end [list $last_low [expr {max($last_high, $high)}] [expr {max($last_top, $top)}]]
        } else {
            lappend merged $notch
        }
    }
    return $merged
}

# Implant and threshold rectangles, as {layer x1 y1 x2 y2} in um
proc ::lbd::template::implants {sites devices} {
    variable height
    set width [width $sites]
    set hints [list \
        [list NSDM 0 -0.19 $width 1.015] \
        [list PSDM 0 1.355 $width 2.91]]

    # Refuse a device whose threshold layer is not known
    foreach {name device} $devices {
        row_of_model [dict get $device model]
    }

    # LVTN round each lvt nfet, clear of the bottom edge, and of the side edges where
    # a kit neighbour has HVTP
    set notches {}
    foreach {name device} $devices {
        if {[dict get $device model] ne "sky130_fd_pr__nfet_01v8_lvt"} {
            continue
        }
        lassign [lvtn_box $device] x1 y1 x2 y2
        if {$y1 < 0.19 - 1e-9} {
            error "LVTN round $name comes nearer than 0.19 um to the bottom edge"
        }
        if {$x1 < 0.38 - 1e-9 || $width - $x2 < 0.38 - 1e-9} {
            error "LVTN round $name comes nearer than 0.38 um to a side edge"
        }
        lappend hints [list LVTN $x1 $y1 $x2 $y2]
        lappend notches [list [expr {$x1 - 0.38}] [expr {$x2 + 0.38}] [expr {$y2 + 0.38}]]
    }

    # Run a keep-out to a side edge that it comes within 0.38 um of, so that no thin tooth is left
    set notches [lmap notch $notches {
        lassign $notch low high top
        list [expr {$low < 0.38 ? 0.0 : $low}] [expr {$width - $high < 0.38 ? $width : $high}] $top
    }]

    # HVTP notches round each plain pfet, kept off the side edges where a kit neighbour's HVTP runs
    foreach {name device} $devices {
        if {[dict get $device model] ne "sky130_fd_pr__pfet_01v8"} {
            continue
        }
        lassign [diffusion_x $device] left right
        set low [expr {$left - 0.18}]
        set high [expr {$right + 0.18}]
        if {$low < 0.38 - 1e-9 || $width - $high < 0.38 - 1e-9} {
            error "plain pfet $name is too near a side edge for the HVTP notch round it"
        }
        lappend notches [list $low $high [expr {[dict get $device top] + 0.18}]]
    }
    set stretches [hvtp_skyline $width [merge_notches $notches]]

    # Check the band: thick enough over every notch, and no narrow tooth or notch
    set count [llength $stretches]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $stretches $index] x1 x2 bottom
        if {$height - $bottom < 0.38 - 1e-9} {
            error "HVTP over [format %.3f $x1] to [format %.3f $x2] um would be thinner than 0.38 um"
        }
        set left [expr {$index > 0 ? [lindex $stretches $index-1 2] : ""}]
        set right [expr {$index < $count - 1 ? [lindex $stretches $index+1 2] : ""}]
        set lower [expr {($left eq "" || $left > $bottom) && ($right eq "" || $right > $bottom)}]
        set higher [expr {($left eq "" || $left < $bottom) && ($right eq "" || $right < $bottom)}]
        if {($lower || $higher) && $x2 - $x1 < 0.38 - 1e-9 && $count > 1} {
            error "HVTP has a step only [format %.3f [expr {$x2 - $x1}]] um wide at [format %.3f $x1] um"
        }
        lappend hints [list HVTP $x1 $bottom $x2 $height]
    }

    # Check that HVTP encloses every hvt pfet by 0.18 um
    foreach {name device} $devices {
        if {[dict get $device model] ne "sky130_fd_pr__pfet_01v8_hvt"} {
            continue
        }
        lassign [diffusion_x $device] left right
        foreach stretch $stretches {
            lassign $stretch x1 x2 bottom
            if {$x1 < $right + 0.18 - 1e-9 && $x2 > $left - 0.18 + 1e-9 && $bottom > [dict get $device bottom] - 0.18 + 1e-9} {
                error "HVTP does not enclose hvt pfet $name by 0.18 um"
            }
        }
    }

    # Round every figure onto the grid
    return [lmap hint $hints {
        lassign $hint layer x1 y1 x2 y2
        list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f [expr {round($value / 0.005) * 0.005}]}]
    }]
}
