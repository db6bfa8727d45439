# lbd_black_1 layout

lbd::begin lbd_black_1 53

# Output stage: G and P pull-downs either side of a four-finger NMOS sleep device
set stage [lbd::output_pair G P 4 0.60 0.66]

# Keepers, their PMOS sleep devices and both precharge groups on one hvt diffusion:
# dyn_p | MKEEPP | ks_p | MKS | VPWR | MKS | ks_g | MKEEPG | dyn_g | MPREG ... VPWR ... MPREP | dyn_p
# The two fingers of MKS are the PMOS sleep devices of the two halves (MKSP and MKSG).
lbd::device MKEEPP sky130_fd_pr__pfet_01v8_hvt 0.84 0.35 5.58
lbd::device MKS    sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 6.17 2
lbd::device MKEEPG sky130_fd_pr__pfet_01v8_hvt 0.84 0.35 7.30
lbd::device MPREG  sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 7.89 7
lbd::device MPREP  sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 11.67 7

# GH and the foot under the precharge, gated from below; GH's dyn_g strip under an MPREG one
lbd::device MGH   sky130_fd_pr__nfet_01v8_lvt 0.49 0.15 8.46 2
lbd::device MFOOT sky130_fd_pr__nfet_01v8_lvt 0.49 0.15 9.42 8

# Stacks on diffusions of their own, gated from below: foot | PH | mid | late input | dyn
lbd::device MPHG sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 16.50 3
lbd::device MGL  sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 17.94 3
lbd::device MPHP sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 20.72 3
lbd::device MPL  sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 22.16 3

# Columns of the wiring
set sleep_b [dict get $stage sleep_b]
set dyn_g_gate [dict get $stage dyn_left]
set dyn_p_gate [dict get $stage dyn_right]
set g_out [dict get $stage out_left]
set p_out [dict get $stage out_right]
set keeper_p [expr {[lbd::at MKEEPP gate] - 0.12}]
set keeper_g [expr {[lbd::at MKEEPG gate] + 0.12}]
set sleep [lbd::strip MKS 1]
set gh [expr {[lbd::at MGH left] - 0.275}]
set clk [expr {[lbd::at MFOOT right] + 0.275}]
set ph_g [expr {[lbd::at MPHG left] - 0.275}]
set gl [expr {[lbd::at MGL right] + 0.275}]
set ph_p [expr {[lbd::at MPHP left] - 0.275}]
set pl [expr {[lbd::at MPL right] + 0.275}]
set dyn_p_riser 4.90
set jog 15.30

# Gates: hvt bars between the rows, every lvt group strapped below with a riser at its end
lbd::gate MKEEPP 1.27 $keeper_p
lbd::gate MKS 1.235 $sleep
lbd::gate MKEEPG 1.27 $keeper_g
lbd::gate MPREG 1.275 [lindex [lbd::at MPREG gates] 0] none
lbd::gate MPREP 1.275 $clk
lbd::path poly 0.15 [list [lindex [lbd::at MPREG gates] end] 1.275 [lindex [lbd::at MPREP gates] 0] 1.275]
lbd::gate MGH 0.195 $gh 0.60
lbd::gate MFOOT 0.195 $clk 0.60
lbd::gate MPHG 0.195 $ph_g 0.60
lbd::gate MGL 0.195 $gl 0.60
lbd::gate MPHP 0.195 $ph_p 0.60
lbd::gate MPL 0.195 $pl 0.60

# Supplies
lbd::strap MKS 1 VPWR
lbd::strap MPREG {1 3 5 7} VPWR
lbd::strap MPREP {2 4 6} VPWR
lbd::strap MFOOT {1 3 5 7} VGND

# CLK: the foot's contact up to the precharge bar
lbd::li $clk 0.60 $clk 1.275

# G: down its column to the band under the precharge, along to the keeper gate
lbd::mcon $g_out 0.94
lbd::mcon $keeper_g 1.27
lbd::m1 $g_out 0.94 $keeper_g 0.94 $keeper_g 1.27

# P: across the band to its keeper gate
lbd::mcon $p_out 1.27
lbd::mcon $keeper_p 1.27
lbd::m1 $p_out 1.27 $keeper_p 1.27

# dyn_g: inverter gates up to a met1 run at 1.70 over its precharge drains, then up to 1.88
# past the dyn_p contacts and down the stack's end strip on li
set dyn_g_strips [list [lbd::strip MPREG 0] [lbd::strip MPREG 2] [lbd::strip MPREG 4] [lbd::strip MPREG 6]]
set dyn_g_end [lindex [lbd::at MGL strips] end]
lbd::mcon $dyn_g_gate 1.165
foreach x $dyn_g_strips {
    lbd::mcon $x 1.70
}
lbd::m1 $dyn_g_gate 1.165 $dyn_g_gate 1.70 $jog 1.70 $jog 1.88 $dyn_g_end 1.88
lbd::mcon $dyn_g_end 1.88
lbd::li $dyn_g_end 0.70 $dyn_g_end 1.88
lbd::li [lbd::strip MGH 1] 0.70 [lbd::strip MGH 1] 1.70

# dyn_p: inverter gates along li to a riser, a met1 run at 2.22 over its drains, down the
# stack's end strip on li
set dyn_p_strips [list [lbd::strip MKEEPP 0] [lbd::strip MPREP 1] [lbd::strip MPREP 3] [lbd::strip MPREP 5] [lbd::strip MPREP 7]]
set dyn_p_end [lindex [lbd::at MPL strips] end]
lbd::li $dyn_p_gate 1.165 $dyn_p_riser 1.165 $dyn_p_riser 2.22
lbd::mcon $dyn_p_riser 2.22
foreach x $dyn_p_strips {
    lbd::mcon $x 2.22
}
lbd::mcon $dyn_p_end 2.22
lbd::path metal1 0.14 [list $dyn_p_riser 2.22 $dyn_p_end 2.22]
lbd::path metal1 0.23 [list $dyn_p_riser 2.22 [lbd::strip MKEEPP 0] 2.22]
lbd::li $dyn_p_end 0.70 $dyn_p_end 2.22

# Stack nodes: mid on met1 low in the row, foot and dyn higher
foreach device {MPHG MPHP} late {MGL MPL} {
    set strips [concat [lbd::at $device strips] [lrange [lbd::at $late strips] 1 end]]
    set mid [list [lindex $strips 1] [lindex $strips 3] [lindex $strips 5]]
    set foot [list [lindex $strips 0] [lindex $strips 2]]
    set dyn [list [lindex $strips 4] [lindex $strips 6]]
    foreach x $mid {
        lbd::mcon $x 0.495
    }
    foreach x [concat $foot $dyn] {
        lbd::mcon $x 0.865
    }
    lbd::m1 [lindex $mid 0] 0.495 [lindex $mid end] 0.495
    lbd::m1 [lindex $foot 0] 0.865 [lindex $foot end] 0.865
    lbd::m1 [lindex $dyn 0] 0.865 [lindex $dyn end] 0.865
}

# foot: the foot strips under the precharge, on to both stacks
set foot_strips [list [lbd::strip MGH 0] [lbd::strip MGH 2] [lbd::strip MFOOT 2] [lbd::strip MFOOT 4] [lbd::strip MFOOT 6] [lbd::strip MFOOT 8]]
foreach x $foot_strips {
    lbd::mcon $x 0.615
}
set foot_g [lindex [lbd::at MPHG strips] 0]
set foot_g_inner [lindex [lbd::at MPHG strips] 2]
set foot_p [lindex [lbd::at MPHP strips] 0]
set turn [expr {$ph_g - 0.40}]
lbd::m1 [lindex $foot_strips 0] 0.615 $turn 0.615 $turn 0.865 $foot_g 0.865
lbd::m1 $foot_g_inner 0.865 $foot_g_inner 1.20 $foot_p 1.20 $foot_p 0.865

# PH: both stack risers up on li and joined on met1
foreach x [list $ph_g $ph_p] {
    lbd::li $x 0.60 $x 1.55
    lbd::mcon $x 1.55
}
lbd::m1 $ph_g 1.55 $ph_p 1.55

# Pins and inner nodes
lbd::pin CLK input $clk 1.275
lbd::pin GH input $gh 0.60
lbd::pin PH input $ph_p 0.60
lbd::pin GL input $gl 0.60
lbd::pin PL input $pl 0.60
lbd::pin SLEEP input $sleep 1.235
lbd::pin SLEEP_B input $sleep_b 1.165
lbd::pin G output $g_out 1.40
lbd::pin P output $p_out 1.45
lbd::node dyn_g [lbd::strip MPREG 2] 2.10
lbd::node dyn_p [lbd::strip MPREP 1] 1.95
lbd::node ks_p [lbd::strip MKS 0] 1.90
lbd::node ks_g [lbd::strip MKS 2] 1.90

lbd::finish $folder
