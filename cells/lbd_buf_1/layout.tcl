# lbd_buf_1 layout

lbd::begin lbd_buf_1 12

# Devices: static inverter and keeper on the left, evaluate device and precharge on the right
lbd::device MSN   sky130_fd_pr__nfet_01v8     0.42 0.15 0.55
lbd::device MDN   sky130_fd_pr__nfet_01v8     0.42 0.15 0.99
lbd::device MUP   sky130_fd_pr__pfet_01v8     0.64 0.15 0.99
lbd::device MKEEP sky130_fd_pr__pfet_01v8_hvt 0.84 0.50 2.335
lbd::device MKS   sky130_fd_pr__pfet_01v8_hvt 0.42 0.35 3.61
lbd::device MPRE  sky130_fd_pr__pfet_01v8_hvt 0.42 0.25 4.76
lbd::device MEVAL sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 3.20

# Gate contacts
lbd::gate MSN 1.10
lbd::gate MDN 1.10 1.10
lbd::gate MUP 1.10 1.10
lbd::gate MKEEP 1.20
lbd::gate MKS 1.67 3.70
lbd::gate MEVAL 1.32
lbd::gate MPRE 1.60

# Supplies
lbd::strap MSN left VGND
lbd::strap MEVAL right VGND
lbd::strap MUP left VPWR
lbd::strap MKS right VPWR
lbd::strap MPRE right VPWR

# X: output strips joined round the dyn contact, then to the keeper gate
lbd::li 1.21 0.50 1.60 0.50 1.60 2.00 1.21 2.00
lbd::li 1.60 1.20 2.335 1.20

# ks: keeper source to the PMOS sleep device
lbd::li 2.73 2.25 3.29 2.25

# dyn on met1: inverter gate, keeper drain, precharge drain, evaluate drain
lbd::mcon 1.10 1.10
lbd::mcon 1.94 2.20
lbd::mcon 4.49 2.20
lbd::mcon 2.98 0.60
lbd::m1 1.10 1.10 1.10 2.20 4.49 2.20
lbd::m1 2.60 2.20 2.60 0.60 2.98 0.60

# Pins and inner nodes
lbd::pin CLK input 4.76 1.60
lbd::pin A input 3.20 1.32
lbd::pin SLEEP input 3.70 1.67
lbd::pin SLEEP_B input 0.55 1.10
lbd::pin X output 1.60 1.20
lbd::node dyn 1.10 1.10
lbd::node ks 3.01 2.25

lbd::finish $folder
