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

    # Wells, shaped as in the kit's rows so that neighbours merge
    variable nwell_bottom 1.305
    variable nwell_overhang 0.19

    # Device rows, as {model edge line widest}: the diffusion rests on the line (bottom) or hangs
    # from it (top). The lvt nfets sit higher, so that LVTN stays 0.19 um clear of the
    # bottom edge, and the plain pfet sits low, so that HVTP can pass over it along the
    # top edge, as every row of the kit's cells has HVTP there.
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

# Check a device's size against the row it must fit in
proc ::lbd::template::check_device {model width length} {
    lassign [row_of_model $model] edge line most
    foreach {name value} [list W $width L $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "device $name is not a length: '$value'"
        }
        on_grid $value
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
    set half [expr {[dict get $device length] / 2.0 + 0.29}]
    set gate [dict get $device gate]
    return [list [expr {$gate - $half}] [expr {$gate + $half}]]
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

    # HVTP over the whole upper band, notched from below round each plain pfet
    set notches {}
    foreach {name device} $devices {
        if {[dict get $device model] ne "sky130_fd_pr__pfet_01v8"} {
            continue
        }
        lassign [diffusion_x $device] left right
        set low [expr {$left - 0.18}]
        set high [expr {$right + 0.18}]
        set top [expr {[dict get $device top] + 0.18}]
        if {$low < 0.38 || $width - $high < 0.38} {
            error "plain pfet $name is too near a side edge for the HVTP notch round it"
        }
        if {$height - $top < 0.38} {
            error "plain pfet $name reaches too high for HVTP to pass over it"
        }
        lappend notches [list $low $high $top]
    }
    set x 0.0
    foreach notch [lsort -real -index 0 $notches] {
        lassign $notch low high top
        if {$low - $x < 0.38} {
            error "HVTP between two plain pfets would be narrower than 0.38 um"
        }
        lappend hints [list HVTP $x 1.25 $low $height] [list HVTP $low $top $high $height]
        set x $high
    }
    lappend hints [list HVTP $x 1.25 $width $height]

    # LVTN round each lvt nfet, clear of the bottom edge
    foreach {name device} $devices {
        if {[dict get $device model] ne "sky130_fd_pr__nfet_01v8_lvt"} {
            continue
        }
        lassign [diffusion_x $device] left right
        set bottom [expr {[dict get $device bottom] - 0.18}]
        if {$bottom < 0.19 - 1e-9} {
            error "LVTN round $name comes nearer than 0.19 um to the bottom edge"
        }
        lappend hints [list LVTN [expr {$left - 0.18}] $bottom [expr {$right + 0.18}] [expr {[dict get $device top] + 0.18}]]
    }

    # Round every figure onto the grid
    return [lmap hint $hints {
        lassign $hint layer x1 y1 x2 y2
        list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f [expr {round($value / 0.005) * 0.005}]}]
    }]
}
