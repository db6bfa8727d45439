# lbd_and2_1 layout

lbd::begin lbd_and2_1 34

# Output stage: three NMOS sleep fingers, pull-down of 0.60 um and pull-up of 0.66 um
set stage [lbd::output_stage 3 0.60 0.66]

# Foot and B share a foot strip. A stands 0.74 um off, which leaves room for the B contact and
# keeps the two LVTN boxes 0.38 um apart. The precharge spans all three, one drain over A's first.
lbd::device MFOOT   sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 4.80 7
lbd::device MEVAL_B sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 8.16 4
lbd::device MEVAL_A sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 11.11 4
lbd::device MPRE    sky130_fd_pr__pfet_01v8_hvt 0.74 0.25 5.68 14

# Keeper and PMOS sleep device past the stack, clear of the LVTN round A
lbd::device MKEEP sky130_fd_pr__pfet_01v8_hvt 0.84 0.35 14.14
lbd::device MKS   sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 14.73

# Columns of the wiring
set sleep_b [dict get $stage sleep_b]
set dyn_gate [dict get $stage dyn]
set outputs [dict get $stage outputs]
set clk [expr {[lbd::at MFOOT left] - 0.275}]
set data_b 10.355
set data_a 13.21
set keeper [expr {[lbd::at MKEEP gate] + 0.10}]
set sleep [expr {[lbd::at MKS gate] + 0.10}]

# Gates: CLK on two bars that meet at the left, B below the row, A above it
lbd::gate MPRE 1.55 $clk
lbd::gate MFOOT 0.195 $clk 0.60
lbd::gate MEVAL_B 0.195 $data_b 0.60
lbd::gate MEVAL_A 1.11 $data_a 1.00
lbd::gate MKEEP 1.275 $keeper
lbd::gate MKS 1.235 $sleep

# Supplies
lbd::strap MFOOT {0 2 4 6} VGND
lbd::strap MPRE {0 2 4 6 8 10 12 14} VPWR
lbd::strap MKS right VPWR

# CLK: the foot's contact up to the precharge's
lbd::li $clk 0.60 $clk 1.55

# CLK: feed the precharge bar again between B and A over met1, because its poly runs 7 um
lbd::rect poly [expr {$data_b - 0.135}] 1.30 [expr {$data_b + 0.135}] 1.55
lbd::rect poly [expr {$data_b - 0.135}] 1.135 [expr {$data_b + 0.135}] 1.465
lbd::rect polycont [expr {$data_b - 0.085}] 1.215 [expr {$data_b + 0.085}] 1.385
lbd::rect locali [expr {$data_b - 0.165}] 1.215 [expr {$data_b + 0.165}] 1.385
lbd::mcon $clk 1.30
lbd::mcon $data_b 1.30
lbd::m1 $clk 1.30 $data_b 1.30

# foot: foot strips and the foot strips of B on one met1 bus
set foot [list {*}[lmap index {1 3 5 7} {lbd::strip MFOOT $index}] [lbd::strip MEVAL_B 2] [lbd::strip MEVAL_B 4]]
foreach x $foot {
    lbd::mcon $x 0.495
}
lbd::m1 [lindex $foot 0] 0.495 [lindex $foot end] 0.495

# mid: between B and A
set mid [list [lbd::strip MEVAL_B 1] [lbd::strip MEVAL_B 3] {*}[lmap index {0 2 4} {lbd::strip MEVAL_A $index}]]
foreach x $mid {
    lbd::mcon $x 0.865
}
lbd::m1 [lindex $mid 0] 0.865 [lindex $mid end] 0.865

# dyn: A's drains joined below and run up on li to the precharge drain over the first of them
set dyn_n [list [lbd::strip MEVAL_A 1] [lbd::strip MEVAL_A 3]]
foreach x $dyn_n {
    lbd::mcon $x 0.495
}
lbd::m1 [lindex $dyn_n 0] 0.495 [lindex $dyn_n end] 0.495
lbd::li [lindex $dyn_n 0] 0.70 [lindex $dyn_n 0] 1.90

# dyn: precharge drains, keeper drain and inverter gates on one met1 track
set dyn_p [lmap index {1 3 5 7 9 11 13} {lbd::strip MPRE $index}]
lappend dyn_p [lbd::strip MKEEP 0]
foreach x $dyn_p {
    lbd::mcon $x 1.80
}
lbd::m1 $dyn_gate 1.165 $dyn_gate 1.80
lbd::path metal1 0.23 [list $dyn_gate 1.80 [lindex $dyn_p end] 1.80]

# X: joined on met1 over the pull-up and run to the keeper gate
lbd::mcon $keeper 1.275
lbd::m1 [lindex $outputs 0] 2.20 $keeper 2.20 $keeper 1.275

# Pins and inner nodes
lbd::pin CLK input $clk 1.10
lbd::pin A input $data_a 1.00
lbd::pin B input $data_b 0.60
lbd::pin SLEEP input $sleep 1.235
lbd::pin SLEEP_B input $sleep_b 1.165
lbd::pin X output [lindex $outputs 0] 1.165
lbd::node dyn [lbd::strip MPRE 13] 2.10
lbd::node ks [lbd::strip MKEEP 1] 1.90

lbd::finish $folder
