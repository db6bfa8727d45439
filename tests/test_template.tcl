# Row template and layout build tests

set root [file normalize [file dirname [info script]]/..]
source $root/tests/harness.tcl
source $root/tcl/template.tcl
source $root/tcl/draw.tcl
namespace import ::lbd::template::*

puts "template: site arithmetic"
::test::equal "12 sites are 5.52 um" {::lbd::template::width 12} 5.520
::test::equal "one site is 0.46 um" {::lbd::template::width 1} 0.460
::test::fails "zero sites" {::lbd::template::width 0} "*whole number of sites*"
::test::fails "fractional sites" {::lbd::template::width 1.5} "*whole number of sites*"
::test::fails "garbled sites" {::lbd::template::width twelve} "*whole number of sites*"
::test::equal "5.52 um is 12 sites" {::lbd::template::sites 5.52} 12
::test::fails "5.525 um is just past a site multiple" {::lbd::template::sites 5.525} "*not a multiple*"
::test::fails "5.515 um is just short of a site multiple" {::lbd::template::sites 5.515} "*not a multiple*"
::test::fails "negative width" {::lbd::template::sites -0.46} "*not a cell width*"
::test::fails "missing width" {::lbd::template::sites ""} "*not a cell width*"

puts "template: manufacturing grid"
::test::equal "0.005 um is on grid" {::lbd::template::on_grid 0.005} 0.005
::test::fails "0.0075 um is off grid" {::lbd::template::on_grid 0.0075} "*off the 0.005 um grid*"
::test::fails "garbled length" {::lbd::template::on_grid 1,5} "*not a length*"

puts "template: device rows"
::test::equal "0.42 um keeper fits" {::lbd::template::check_device sky130_fd_pr__pfet_01v8_hvt 0.42 0.5} ok
::test::fails "0.415 um is under the binned width" {::lbd::template::check_device sky130_fd_pr__pfet_01v8_hvt 0.415 0.5} "*under the 0.42 um*"
::test::equal "0.59 um lvt nfet fits" {::lbd::template::check_device sky130_fd_pr__nfet_01v8_lvt 0.59 0.15} ok
::test::fails "0.595 um lvt nfet is too wide" {::lbd::template::check_device sky130_fd_pr__nfet_01v8_lvt 0.595 0.15} "*over the 0.59 um*"
::test::equal "0.66 um plain pfet fits" {::lbd::template::check_device sky130_fd_pr__pfet_01v8 0.66 0.15} ok
::test::fails "0.665 um plain pfet is too wide" {::lbd::template::check_device sky130_fd_pr__pfet_01v8 0.665 0.15} "*over the 0.66 um*"
::test::fails "L just under the minimum" {::lbd::template::check_device sky130_fd_pr__nfet_01v8 0.42 0.145} "*under the 0.15 um*"
::test::fails "W off grid" {::lbd::template::check_device sky130_fd_pr__nfet_01v8 0.4225 0.15} "*off the 0.005 um grid*"
::test::fails "model of a kit that is not here" {::lbd::template::check_device nokit__nfet 0.42 0.15} "*unknown device model*"
::test::equal "nfet rests on its line" {::lbd::template::device_span sky130_fd_pr__nfet_01v8 0.42} {0.275 0.695}
::test::equal "lvt nfet rests higher" {::lbd::template::device_span sky130_fd_pr__nfet_01v8_lvt 0.59} {0.370 0.960}
::test::equal "hvt pfet hangs from its line" {::lbd::template::device_span sky130_fd_pr__pfet_01v8_hvt 0.84} {1.605 2.445}
::test::equal "row of an nfet" {::lbd::template::row_of sky130_fd_pr__nfet_01v8_lvt} n

puts "template: fingers"
::test::equal "one finger is a whole number" {::lbd::template::check_device sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 1} ok
::test::equal "twelve fingers" {::lbd::template::check_device sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 12} ok
::test::fails "zero fingers" {::lbd::template::check_device sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 0} "*not a positive whole number*"
::test::fails "negative fingers" {::lbd::template::check_device sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 -2} "*not a positive whole number*"
::test::fails "fractional fingers" {::lbd::template::check_device sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 2.5} "*not a positive whole number*"
::test::fails "garbled fingers" {::lbd::template::check_device sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 four} "*not a positive whole number*"
::test::fails "a finger just wider than the lvt row" {::lbd::template::fingers sky130_fd_pr__nfet_01v8_lvt 0.595 0.15 1.0 4} "*over the 0.59 um*"
::test::fails "a finger just wider than the hvt row" {::lbd::template::fingers sky130_fd_pr__pfet_01v8_hvt 0.965 0.25 1.0 2} "*over the 0.96 um*"
::test::equal "short fingers are stretched to a 0.48 um pitch" {dict get [::lbd::template::finger_geometry 0.15 3] pitch} 0.480
::test::equal "a lone short finger keeps its contact 0.22 um from the gate" {dict get [::lbd::template::finger_geometry 0.15 1] contact} 0.220
::test::equal "0.25 um fingers at a 0.54 um pitch" {dict get [::lbd::template::finger_geometry 0.25 2] pitch} 0.540
set three [::lbd::template::fingers sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 1.0 3]
::test::equal "gates of three fingers" {dict get $three gates} {1.000 1.480 1.960}
::test::equal "strips of three fingers" {dict get $three strips} {0.760 1.240 1.720 2.200}
::test::equal "diffusion of three fingers" {list [dict get $three left] [dict get $three right]} {0.615 2.345}
set keeper [::lbd::template::fingers sky130_fd_pr__pfet_01v8_hvt 0.84 1.0 2.0]
::test::equal "a long lone finger reaches 0.29 um past its gate" {list [dict get $keeper left] [dict get $keeper right]} {1.210 2.790}

puts "template: fit in the cell"
proc placed {model width length x {fingers 1}} {
    set layout [::lbd::template::fingers $model $width $length $x $fingers]
    dict create model $model width $width length $length gate $x \
        left [dict get $layout left] right [dict get $layout right] \
        bottom [dict get $layout bottom] top [dict get $layout top]
}
::test::equal "a device 0.135 um from the left side fits" {::lbd::template::check_fit 4 [dict create M [placed sky130_fd_pr__nfet_01v8 0.42 0.15 0.50]]} ok
::test::fails "a device 0.13 um from the left side" {::lbd::template::check_fit 4 [dict create M [placed sky130_fd_pr__nfet_01v8 0.42 0.15 0.495]]} "*device M spans 0.130*does not fit*"
::test::equal "four fingers end 0.135 um from the right side" {::lbd::template::check_fit 6 [dict create M [placed sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 0.80 4]]} ok
::test::fails "four fingers end 0.13 um from the right side" {::lbd::template::check_fit 6 [dict create M [placed sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 0.805 4]]} "*does not fit the 2.760 um cell*"
::test::fails "fit of a cell of no sites" {::lbd::template::check_fit 0 {}} "*whole number of sites*"

puts "template: column rule"
set lvt [placed sky130_fd_pr__nfet_01v8_lvt 0.53 0.15 2.0 2]
::test::equal "0.53 um lvt under 0.84 um hvt" {::lbd::template::check_columns [dict create E $lvt P [placed sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 2.2]]} ok
::test::equal "0.53 um lvt under 0.845 um hvt is at the limit" {::lbd::template::check_columns [dict create E $lvt P [placed sky130_fd_pr__pfet_01v8_hvt 0.845 0.25 2.2]]} ok
::test::fails "0.53 um lvt under 0.85 um hvt" {::lbd::template::check_columns [dict create E $lvt P [placed sky130_fd_pr__pfet_01v8_hvt 0.85 0.25 2.2]]} "*1.380 um in one column, over 1.375 um*"
::test::fails "the hvt listed first" {::lbd::template::check_columns [dict create P [placed sky130_fd_pr__pfet_01v8_hvt 0.85 0.25 2.2] E $lvt]} "*lvt E*under hvt P*"
::test::equal "a wide hvt beside the lvt, not over it" {::lbd::template::check_columns [dict create E $lvt P [placed sky130_fd_pr__pfet_01v8_hvt 0.96 0.25 4.0]]} ok
::test::fails "an hvt that overlaps the last finger by 0.005 um" {
    ::lbd::template::check_columns [dict create E $lvt P [placed sky130_fd_pr__pfet_01v8_hvt 0.96 0.25 [expr {[dict get $lvt right] + 0.415 - 0.005}]]]
} "*over 1.375 um*"
::test::equal "a plain pfet over a wide lvt" {::lbd::template::check_columns [dict create E $lvt P [placed sky130_fd_pr__pfet_01v8 0.66 0.15 2.2]]} ok

puts "template: frame"
set frame [::lbd::template::frame 3]
::test::equal "VGND rail on met1" {lindex $frame 0} {metal1 0.000 -0.240 1.380 0.240 VGND}
::test::equal "VPWR rail on met1" {lindex $frame 2} {metal1 0.000 2.480 1.380 2.960 VPWR}
::test::equal "n-well past both sides" {lindex $frame 4} {nwell -0.190 1.305 1.570 2.910 VPB}
::test::equal "one rail contact a site" {::lbd::template::rail_contacts 3} {0.230 0.690 1.150}

puts "template: supply and bias ports"

# List the pairs of ports where the first one's box overlaps the second one's label
proc overlapping {ports} {
    set pairs {}
    foreach one $ports {
        lassign $one net layer use x1 y1 x2 y2
        foreach other $ports {
            lassign $other label - - left bottom right top
            if {$label ne $net && $left < $x2 && $right > $x1 && $bottom < $y2 && $top > $y1} {
                lappend pairs [list $net $label]
            }
        }
    }
    return $pairs
}
set ports [::lbd::template::supply_ports 3]
::test::equal "ports in the kit's order" {lmap port $ports {lindex $port 0}} {VGND VNB VPB VPWR}
::test::equal "VGND labelled over its rail" {lindex $ports 0} {VGND metal1 ground 0.000 -0.240 1.380 0.240}
::test::equal "VNB label in the p-well, clear of the rail" {lindex $ports 1} {VNB pwell ground 0.145 0.535 0.315 0.705}
::test::equal "VPB label in the n-well, clear of the rail" {lindex $ports 2} {VPB nwell power 0.145 2.015 0.315 2.185}
::test::equal "VPWR labelled over its rail" {lindex $ports 3} {VPWR metal1 power 0.000 2.480 1.380 2.960}
::test::equal "no label lies under another port's box" {overlapping $ports} {}
::test::equal "bias labels at the rail centres lie under the rails" {
    overlapping [list {VGND metal1 ground 0 -0.24 1.38 0.24} {VNB pwell ground 0.145 -0.085 0.315 0.085} \
        {VPB nwell power 0.145 2.635 0.315 2.805} {VPWR metal1 power 0 2.48 1.38 2.96}]
} {{VGND VNB} {VNB VGND} {VPB VPWR} {VPWR VPB}}
::test::equal "a label just clear of a rail's box" {
    overlapping {{VPB nwell power 0.145 2.31 0.315 2.48} {VPWR metal1 power 0 2.48 1.38 2.96}}
} {}
::test::equal "a label 0.005 um under a rail's box" {
    overlapping {{VPB nwell power 0.145 2.315 0.315 2.485} {VPWR metal1 power 0 2.48 1.38 2.96}}
} {{VPB VPWR} {VPWR VPB}}
::test::equal "bias labels inside their wells" {
    lmap port [lrange $ports 1 2] well [list [lindex $frame 5] [lindex $frame 4]] {
        lassign $port - - - x1 y1 x2 y2
        lassign $well - left bottom right top
        expr {$x1 >= $left && $x2 <= $right && $y1 >= $bottom && $y2 <= $top}
    }
} {1 1}
::test::fails "supply ports of a cell of no sites" {::lbd::template::supply_ports 0} "*whole number of sites*"

puts "template: implant and threshold layers"
proc device {model width gate {length 0.15}} {
    lassign [::lbd::template::device_span $model $width] bottom top
    dict create model $model width $width length $length gate $gate bottom $bottom top $top
}
set up [device sky130_fd_pr__pfet_01v8 0.64 0.99]
set up2 [device sky130_fd_pr__pfet_01v8 0.64 3.50]
set eval [device sky130_fd_pr__nfet_01v8_lvt 0.59 3.20]
set hints [::lbd::template::implants 12 [dict create MUP $up MEVAL $eval]]
::test::equal "LVTN clear of the bottom edge" {lindex $hints 2} {LVTN 2.655 0.190 3.745 1.140}
::test::equal "HVTP left of the notch" {lindex $hints 3} {HVTP 0.000 1.250 0.445 2.720}
::test::equal "HVTP over the plain pfet" {lindex $hints 4} {HVTP 0.445 2.305 1.535 2.720}
::test::equal "HVTP between the notch and LVTN" {lindex $hints 5} {HVTP 1.535 1.250 2.275 2.720}
::test::equal "HVTP 0.38 um above LVTN" {lindex $hints 6} {HVTP 2.275 1.520 4.125 2.720}
::test::equal "HVTP right of LVTN" {lindex $hints 7} {HVTP 4.125 1.250 5.520 2.720}
::test::equal "notches in either order" {
    expr {[::lbd::template::implants 12 [dict create A $up B $up2]] eq [::lbd::template::implants 12 [dict create B $up2 A $up]]}
} 1
::test::equal "a keep-out near the right edge runs to it" {
    lindex [::lbd::template::implants 12 [dict create MEVAL [device sky130_fd_pr__nfet_01v8_lvt 0.59 4.56]]] end
} {HVTP 3.635 1.520 5.520 2.720}
::test::fails "LVTN just under 0.38 um from the right edge" {
    ::lbd::template::implants 12 [dict create MEVAL [device sky130_fd_pr__nfet_01v8_lvt 0.59 4.60]]
} "*nearer than 0.38 um to a side edge*"
::test::fails "hvt pfet over LVTN" {
    ::lbd::template::implants 12 [dict create MEVAL $eval MPRE [device sky130_fd_pr__pfet_01v8_hvt 0.84 3.20 0.25]]
} "*does not enclose hvt pfet MPRE*"
::test::equal "narrow hvt pfet over LVTN" {
    llength [::lbd::template::implants 12 [dict create MEVAL $eval MPRE [device sky130_fd_pr__pfet_01v8_hvt 0.74 3.20 0.25]]]
} 6
::test::equal "widest hvt pfet over LVTN" {
    llength [::lbd::template::implants 12 [dict create MEVAL $eval MPRE [device sky130_fd_pr__pfet_01v8_hvt 0.745 3.20 0.25]]]
} 6
::test::fails "hvt pfet 0.005 um too wide over LVTN" {
    ::lbd::template::implants 12 [dict create MEVAL $eval MPRE [device sky130_fd_pr__pfet_01v8_hvt 0.75 3.20 0.25]]
} "*does not enclose hvt pfet MPRE*"
::test::fails "plain pfet too near the left edge" {
    ::lbd::template::implants 12 [dict create MUP [device sky130_fd_pr__pfet_01v8 0.64 0.90]]
} "*too near a side edge*"
::test::equal "two notches 0.18 um apart become one" {
    lrange [::lbd::template::implants 12 [dict create A $up B [device sky130_fd_pr__pfet_01v8 0.64 2.26]]] 2 3
} {{HVTP 0.000 1.250 0.445 2.720} {HVTP 0.445 2.305 2.805 2.720}}
::test::equal "notches 0.38 um apart stay apart" {
    llength [::lbd::template::implants 12 [dict create A $up B [device sky130_fd_pr__pfet_01v8 0.64 2.46]]]
} 7
::test::equal "merged notches in either order" {
    ::lbd::template::merge_notches {{2.0 3.0 2.3} {1.0 1.7 2.2}}
} {{1.0 3.0 2.3}}
::test::fails "threshold layer of an unknown model" {
    ::lbd::template::implants 12 [dict create X [dict create model nokit__nfet width 0.42 length 0.15 gate 1 bottom 0.3 top 0.72]]
} "*unknown device model*"

puts "template: mask hints in a saved layout"
set scratch [file join $root build tests template_[pid]]
file mkdir $scratch
set file [open $scratch/fine.mag w]
puts $file "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring FIXED_BBOX 0 0 92 544\n<< end >>"
close $file
::lbd::add_hints $scratch/fine.mag {{NSDM 0 -0.19 0.46 1.015} {NSDM 0 0 0.005 0.01}}
::test::equal "hints written in 5 nm units" {
    regexp -inline {string MASKHINTS_NSDM [^\n]*} [read [set handle [open $scratch/fine.mag]]][close $handle]
} {{string MASKHINTS_NSDM 0 -38 92 203 0 0 1 2}}
set file [open $scratch/coarse.mag w]
puts $file "magic\ntech sky130A\n<< end >>"
close $file
::test::fails "layout at magscale 1 1" {::lbd::add_hints $scratch/coarse.mag {{NSDM 0 0 1 1}}} "*magscale 1 2*"
::test::fails "missing layout" {::lbd::add_hints $scratch/none.mag {{NSDM 0 0 1 1}}} "*no such file*"

puts "template: Magic builds"
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $root/tcl/build.tcl]
proc build {cell layout} {
    global magic scratch root
    set ::env(CELL) $cell
    set ::env(LAYOUT) $root/tests/cases/layout/$layout
    set ::env(BUILD) $scratch/build
    set status [catch {exec {*}$magic 2>@1} output]
    unset ::env(LAYOUT)
    set ::output $output
    return [list $status [lindex [regexp -inline {layout: FAILED [^\n]*} $output] 0]]
}
::test::equal "a small cell builds" {lindex [build one_inverter one_inverter.tcl] 0} 0
::test::equal "its abstract is written" {file exists $scratch/build/lef/one_inverter.lef} 1
::test::equal "a keeper under 0.42 um fails the build" {build narrow_keeper narrow_keeper.tcl} {1 {layout: FAILED device W 0.41 is under the 0.42 um that every model here bins}}
::test::equal "a missing layout fails the build" {lindex [build missing missing.tcl] 0} 1
::test::equal "three strapped fingers build" {lindex [build fingers fingers.tcl] 0} 0
::test::equal "an output stage of one sleep finger builds" {lindex [build output_stage output_stage.tcl] 0} 0
::test::equal "fingers past the right side fail the build" {build outside outside.tcl} {1 {layout: FAILED device MN spans 0.420 to 2.630 um and does not fit the 2.760 um cell}}
::test::equal "a column over the rule fails the build" {build wide_column wide_column.tcl} {1 {layout: FAILED lvt MN (0.59 um) under hvt MP (0.84 um) is 1.430 um in one column, over 1.375 um}}
::test::equal "no fingers fails the build" {build no_fingers no_fingers.tcl} {1 {layout: FAILED finger count '0' is not a positive whole number}}
::test::equal "a failed build leaves no layout" {file exists $scratch/build/mag/outside.mag} 0
::test::equal "a label under the VPWR rail fails the build" {build label_under_rail label_under_rail.tcl} \
    {1 {layout: FAILED Magic refused a port command for pin VPWR of label_under_rail, which reads index '', class '' and use '' instead of 5, bidirectional and power: no other label may lie under the pin's box}}
::test::equal "where Magic says why" {regexp {Exactly one label may be present under the cursor box} $output} 1
::test::equal "and writes no view" {glob -nocomplain $scratch/build/*/label_under_rail.*} {}
::test::equal "the same cell with no stray label builds" {lindex [build one_inverter one_inverter.tcl] 0} 0
::test::equal "and Magic refuses no port command" {regexp {Exactly one label} $output} 0

file delete -force $scratch
::test::finish template
