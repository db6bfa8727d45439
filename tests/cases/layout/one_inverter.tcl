# Smallest drawable cell: one plain inverter

lbd::begin one_inverter 5
lbd::device MN sky130_fd_pr__nfet_01v8 0.42 0.15 1.00
lbd::device MP sky130_fd_pr__pfet_01v8 0.42 0.15 1.00
lbd::gate MN 1.10
lbd::gate MP 1.10
lbd::strap MN left VGND
lbd::strap MP left VPWR
lbd::li 1.22 0.50 1.60 0.50 1.60 1.80 1.22 1.80
lbd::pin A input 1.00 1.10
lbd::pin Y output 1.60 1.20
lbd::finish $folder
