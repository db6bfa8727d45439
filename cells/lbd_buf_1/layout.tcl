# lbd_buf_1 layout

lbd::begin lbd_buf_1 19

# Output stage: NMOS sleep fingers sharing a strip with the pull-down, pull-up over the pull-down
lbd::device MSN   sky130_fd_pr__nfet_01v8     0.60 0.15 0.52 3
lbd::device MDN   sky130_fd_pr__nfet_01v8     0.60 0.15 1.96 4
lbd::device MUP   sky130_fd_pr__pfet_01v8     0.62 0.15 1.96 4

# PMOS sleep device, keeper and precharge fingers on one diffusion
lbd::device MKS   sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 4.56
lbd::device MKEEP sky130_fd_pr__pfet_01v8_hvt 0.84 0.35 5.15
lbd::device MPRE  sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 5.74 5

# Evaluate fingers under the precharge, gated from below
lbd::device MEVAL sky130_fd_pr__nfet_01v8_lvt 0.49 0.15 5.58 4

# Columns of the wiring
set sleep_b [lbd::strip MSN 2]
set dyn_gate [lbd::strip MDN 2]
set outputs [list [lbd::strip MDN 1] [lbd::strip MDN 3]]
set keeper [expr {[lbd::at MKEEP gate] - 0.12}]
set sleep [expr {[lbd::at MKS gate] - 0.13}]
set pins [expr {[lbd::at MEVAL right] + 0.275}]
set clk [lindex [lbd::at MPRE gates] end]
set dive [expr {[lbd::strip MDN 4] + 0.375}]

# Gates: SLEEP_B and dyn between the rows, CLK on the precharge bar, A under the evaluate fingers
lbd::gate MSN 1.165 $sleep_b
lbd::link MDN MUP
lbd::gate MDN 1.165 $dyn_gate
lbd::gate MKS 1.235 $sleep
lbd::gate MKEEP 1.27 $keeper
lbd::gate MPRE 1.275 $clk
lbd::gate MEVAL 0.195 $pins 0.60

# Supplies
lbd::strap MSN {0 2} VGND
lbd::strap MEVAL {0 2 4} VGND
lbd::strap MUP {0 2 4} VPWR
lbd::strap MKS left VPWR
lbd::strap MPRE {1 3 5} VPWR

# sn: every sleep and pull-down strip between them on met1
set sn [list [lbd::strip MSN 1] {*}[lmap {one two} [lbd::at MDN strips] {set one}]]
foreach x $sn {
    lbd::mcon $x 0.60
}
lbd::m1 [lindex $sn 0] 0.60 [lindex $sn end] 0.60

# X: pull-down to pull-up drains, joined on met1 over the pull-up and run to the keeper gate
foreach x $outputs {
    lbd::li $x 0.70 $x 2.20
    lbd::mcon $x 2.20
}
lbd::mcon $keeper 1.27
lbd::m1 [lindex $outputs 0] 2.20 $keeper 2.20 $keeper 1.27

# dyn: inverter gates, keeper and precharge drains, evaluate drains
set dyn_p [list [lbd::strip MPRE 0] [lbd::strip MPRE 2] [lbd::strip MPRE 4]]
set dyn_n [list [lbd::strip MEVAL 1] [lbd::strip MEVAL 3]]
lbd::mcon $dyn_gate 1.165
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
