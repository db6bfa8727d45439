# lbd_buf_1 layout

lbd::begin lbd_buf_1 19

# Output stage: three NMOS sleep fingers, pull-down of 0.60 um and pull-up of 0.62 um
set stage [lbd::output_stage 3 0.60 0.62]

# PMOS sleep device, keeper and precharge fingers on one diffusion
lbd::device MKS   sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 4.56
lbd::device MKEEP sky130_fd_pr__pfet_01v8_hvt 0.84 0.35 5.15
lbd::device MPRE  sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 5.74 5

# Evaluate fingers under the precharge, gated from below
lbd::device MEVAL sky130_fd_pr__nfet_01v8_lvt 0.49 0.15 5.58 4

# Columns of the wiring
set sleep_b [dict get $stage sleep_b]
set dyn_gate [dict get $stage dyn]
set outputs [dict get $stage outputs]
set keeper [expr {[lbd::at MKEEP gate] - 0.12}]
set sleep [expr {[lbd::at MKS gate] - 0.13}]
set pins [expr {[lbd::at MEVAL right] + 0.275}]
set clk [lindex [lbd::at MPRE gates] end]
set dive [expr {[dict get $stage right] + 0.23}]

# Gates: CLK on the precharge bar, A under the evaluate fingers
lbd::gate MKS 1.235 $sleep
lbd::gate MKEEP 1.27 $keeper
lbd::gate MPRE 1.275 $clk
lbd::gate MEVAL 0.195 $pins 0.60

# Supplies
lbd::strap MEVAL {0 2 4} VGND
lbd::strap MKS left VPWR
lbd::strap MPRE {1 3 5} VPWR

# X: joined on met1 over the pull-up and run to the keeper gate
lbd::mcon $keeper 1.27
lbd::m1 [lindex $outputs 0] 2.20 $keeper 2.20 $keeper 1.27

# dyn: inverter gates, keeper and precharge drains, evaluate drains
set dyn_p [list [lbd::strip MPRE 0] [lbd::strip MPRE 2] [lbd::strip MPRE 4]]
set dyn_n [list [lbd::strip MEVAL 1] [lbd::strip MEVAL 3]]
foreach x $dyn_p {
    lbd::mcon $x 1.75
}
foreach x $dyn_n {
    lbd::mcon $x 0.70
}
lbd::m1 $dyn_gate 1.165 $dive 1.165 $dive 0.70 [lindex $dyn_n end] 0.70
lbd::m1 [lindex $dyn_n 0] 0.70 [lindex $dyn_n 0] 1.75
lbd::path metal1 0.23 [list [lindex $dyn_p 0] 1.75 [lindex $dyn_p end] 1.75]

# Pins and inner nodes
lbd::pin CLK input $clk 1.275
lbd::pin A input $pins 0.60
lbd::pin SLEEP input $sleep 1.235
lbd::pin SLEEP_B input $sleep_b 1.165
lbd::pin X output [lindex $outputs 0] 1.165
lbd::node dyn [lindex $dyn_p 0] 2.10
lbd::node ks [lbd::strip MKEEP 0] 1.90

lbd::finish $folder
