# lbd_fbuf_1 layout

lbd::begin lbd_fbuf_1 26

# Output stage: two NMOS sleep fingers, pull-down of 0.42 um and pull-up of 0.66 um
set stage [lbd::output_stage 2 0.42 0.66]

# Precharge fingers, keeper and PMOS sleep device on one diffusion, the last dyn strip shared
lbd::device MPRE  sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 4.28 3
lbd::device MKEEP sky130_fd_pr__pfet_01v8_hvt 0.84 0.50 6.025
lbd::device MKS   sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 6.69

# Foot under the precharge, gated from below; evaluate fingers on a diffusion of their own
lbd::device MFOOT sky130_fd_pr__nfet_01v8_lvt 0.49 0.15 4.28 4
lbd::device MEVAL sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 8.23 6

# Columns of the wiring
set sleep_b [dict get $stage sleep_b]
set dyn_gate [dict get $stage dyn]
set outputs [dict get $stage outputs]
set clk [expr {[lbd::at MFOOT left] - 0.275}]
set keeper [expr {[lbd::at MKEEP gate] + 0.135}]
set sleep [lbd::at MKS gate]
set data [lbd::strip MEVAL 2]

# Gates: CLK on two bars that meet at the left, A between the rows
lbd::gate MPRE 1.275 $clk
lbd::gate MFOOT 0.195 $clk 0.60
lbd::gate MKEEP 1.275 $keeper
lbd::gate MKS 1.235 $sleep
lbd::gate MEVAL 1.235 $data

# Supplies
lbd::strap MFOOT {1 3} VGND
lbd::strap MPRE {0 2} VPWR
lbd::strap MKS right VPWR

# CLK: the foot's contact up to the precharge's
lbd::li $clk 0.60 $clk 1.275

# X: joined on met1 over the pull-up and run to the keeper gate
lbd::mcon $keeper 1.275
lbd::m1 [lindex $outputs 0] 2.20 $keeper 2.20 $keeper 1.275

# dyn: inverter gates and precharge drains over the rows, evaluate drains below
set dyn_p [list [lbd::strip MPRE 1] [lbd::strip MPRE 3]]
set dyn_n [lmap {one two} [lrange [lbd::at MEVAL strips] 1 end] {set one}]
foreach x $dyn_p {
    lbd::mcon $x 1.75
}
foreach x $dyn_n {
    lbd::mcon $x 0.865
}
lbd::m1 $dyn_gate 1.165 $dyn_gate 1.75
lbd::path metal1 0.23 [list $dyn_gate 1.75 [lindex $dyn_p end] 1.75]
lbd::m1 [lindex $dyn_p 0] 1.75 [lindex $dyn_p 0] 0.865 [lindex $dyn_n end] 0.865

# foot: every foot strip on one met1 bus
set foot [concat [lmap {one two} [lbd::at MFOOT strips] {set one}] [lmap {one two} [lbd::at MEVAL strips] {set one}]]
foreach x $foot {
    lbd::mcon $x 0.495
}
lbd::m1 [lindex $foot 0] 0.495 [lindex $foot end] 0.495

# Pins and inner nodes
lbd::pin CLK input $clk 1.275
lbd::pin A input $data 1.235
lbd::pin SLEEP input $sleep 1.235
lbd::pin SLEEP_B input $sleep_b 1.165
lbd::pin X output [lindex $outputs 0] 1.165
lbd::node dyn [lindex $dyn_p end] 2.10
lbd::node ks [lbd::strip MKEEP 1] 1.90

lbd::finish $folder
