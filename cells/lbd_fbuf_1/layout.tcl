# lbd_fbuf_1 layout

lbd::begin lbd_fbuf_1 28

# Output stage: NMOS sleep fingers sharing a strip with the pull-down, pull-up over the pull-down
lbd::device MSN   sky130_fd_pr__nfet_01v8     0.60 0.15 0.52 2
lbd::device MDN   sky130_fd_pr__nfet_01v8     0.60 0.15 1.48 4
lbd::device MUP   sky130_fd_pr__pfet_01v8     0.62 0.15 1.48 4

# PMOS sleep device, keeper and precharge on one diffusion, dyn shared by keeper and precharge
lbd::device MKS   sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 4.08
lbd::device MKEEP sky130_fd_pr__pfet_01v8_hvt 0.84 0.35 4.67
lbd::device MPRE  sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 5.26
lbd::device MPREB sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 6.70

# Foot under the two precharge fingers, then the wider evaluate fingers on a diffusion of their own
lbd::device MFOOT sky130_fd_pr__nfet_01v8_lvt 0.49 0.15 5.26 4
lbd::device MEVAL sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 8.24 8

# Columns of the wiring
set sleep_b [lbd::strip MSN 1]
set dyn_gate [lbd::strip MDN 2]
set outputs [list [lbd::strip MDN 1] [lbd::strip MDN 3]]
set keeper [expr {[lbd::at MKEEP gate] - 0.12}]
set sleep [expr {[lbd::at MKS gate] - 0.13}]
set dyn_p [lbd::strip MKEEP 1]
set clk [lbd::strip MFOOT 2]
set data [lbd::strip MEVAL 4]
set dive [expr {[lbd::strip MDN 4] + 0.375}]

# Gates: SLEEP_B and dyn between the rows, CLK shared by foot and precharge
lbd::gate MSN 1.165 $sleep_b
lbd::link MDN MUP
lbd::gate MDN 1.165 $dyn_gate
lbd::gate MKS 1.235 $sleep
lbd::gate MKEEP 1.27 $keeper
lbd::link MFOOT MPRE
lbd::link MFOOT MPREB
lbd::gate MFOOT 1.17 $clk
lbd::gate MEVAL 1.235 $data

# Supplies
lbd::strap MSN 1 VGND
lbd::strap MFOOT {1 3} VGND
lbd::strap MUP {0 2 4} VPWR
lbd::strap MKS left VPWR
lbd::strap MPRE right VPWR
lbd::strap MPREB left VPWR

# sn: every sleep and pull-down strip between them on met1
set sn [list [lbd::strip MSN 0] {*}[lmap {one two} [lbd::at MDN strips] {set one}]]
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

# dyn: inverter gates, keeper and precharge drain, evaluate drains
lbd::mcon $dyn_gate 1.165
lbd::mcon $dyn_p 1.75
set dyn_n [lrange [lbd::at MEVAL strips] 1 end]
lbd::m1 $dyn_gate 1.165 $dive 1.165 $dive 0.865 [lindex $dyn_n end-1] 0.865
lbd::m1 $dyn_p 1.75 $dyn_p 0.865
lbd::mcon [lbd::strip MPREB 1] 1.75
lbd::m1 [lbd::strip MPREB 1] 1.75 [lbd::strip MPREB 1] 0.865
foreach x [lmap {one two} $dyn_n {set one}] {
    lbd::mcon $x 0.865
}

# foot: every foot strip on one met1 bus
set foot [concat [lmap {one two} [lbd::at MFOOT strips] {set one}] [lmap {one two} [lbd::at MEVAL strips] {set one}]]
foreach x $foot {
    lbd::mcon $x 0.495
}
lbd::m1 [lindex $foot 0] 0.495 [lindex $foot end] 0.495

# Pins and inner nodes
lbd::pin CLK input $clk 1.17
lbd::pin A input $data 1.235
lbd::pin SLEEP input $sleep 1.235
lbd::pin SLEEP_B input $sleep_b 1.165
lbd::pin X output [lindex $outputs 0] 1.165
lbd::node dyn $dyn_p 2.10
lbd::node ks [lbd::strip MKEEP 0] 1.90

lbd::finish $folder
