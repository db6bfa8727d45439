# lbd_fbuf_1 layout

lbd::begin lbd_fbuf_1 14

# Static inverter and keeper, then the PMOS sleep device and precharge on one diffusion
lbd::device MUP   sky130_fd_pr__pfet_01v8     0.48 0.15 0.99
lbd::device MKEEP sky130_fd_pr__pfet_01v8_hvt 0.84 1.00 2.505
lbd::device MKS   sky130_fd_pr__pfet_01v8_hvt 0.74 0.25 3.98
lbd::device MPRE  sky130_fd_pr__pfet_01v8_hvt 0.74 0.25 4.52

# Static pull-down and NMOS sleep device, then foot and evaluate under the precharge
lbd::device MDN   sky130_fd_pr__nfet_01v8     0.61 0.15 0.99
lbd::device MSN   sky130_fd_pr__nfet_01v8     0.61 0.15 1.43
lbd::device MFOOT sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 4.52
lbd::device MEVAL sky130_fd_pr__nfet_01v8_lvt 0.59 0.50 5.135

# Gate contacts, with dyn and CLK on shared columns
lbd::gate MDN 1.165
lbd::gate MUP 1.165
lbd::gate MSN 1.165 1.52
lbd::gate MKEEP 1.21
lbd::gate MKS 1.30
lbd::gate MFOOT 1.30
lbd::gate MPRE 1.30
lbd::gate MEVAL 1.28

# Supplies
lbd::strap MUP right VPWR
lbd::strap MKS right VPWR
lbd::strap MSN right VGND
lbd::strap MFOOT left VGND

# X: output strips joined round the left edge
lbd::li 0.77 0.60 0.30 0.60 0.30 1.90
lbd::li 0.30 1.80 0.77 1.80

# ks: keeper source to the PMOS sleep device
lbd::li 3.15 2.25 3.71 2.25

# dyn on met1: inverter gates, evaluate drain, keeper and precharge drains
lbd::mcon 0.99 1.165
lbd::mcon 5.53 0.60
lbd::mcon 1.86 2.10
lbd::mcon 4.79 2.10
lbd::m1 0.99 1.165 0.99 0.50 5.53 0.50 5.53 2.10 1.86 2.10

# X on met1 to the keeper gate
lbd::mcon 0.30 1.75
lbd::mcon 2.505 1.21
lbd::m1 0.30 1.75 2.505 1.75 2.505 1.21

# Pins and inner nodes
lbd::pin CLK input 4.52 1.30
lbd::pin A input 5.135 1.28
lbd::pin SLEEP input 3.98 1.30
lbd::pin SLEEP_B input 1.52 1.165
lbd::pin X output 0.30 1.20
lbd::node dyn 0.99 1.165
lbd::node ks 3.43 2.25

lbd::finish $folder
