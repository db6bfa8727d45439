# Inverter of three fingers with its gates strapped on one side

lbd::begin fingers 8
lbd::device MN sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 1.20 3
lbd::device MP sky130_fd_pr__pfet_01v8_hvt 0.74 0.15 1.20 3
lbd::link MN MP
lbd::gate MN 1.235 [lbd::strip MN 1]
lbd::strap MN {0 2} VGND
lbd::strap MP {0 2} VPWR
lbd::li [lbd::strip MN 1] 0.60 [lbd::strip MN 1] 0.80
lbd::mcon [lbd::strip MN 1] 0.60
lbd::mcon [lbd::strip MN 3] 0.60
lbd::mcon [lbd::strip MP 1] 2.00
lbd::mcon [lbd::strip MP 3] 2.00
lbd::m1 [lbd::strip MN 1] 0.60 [lbd::strip MN 3] 0.60 [lbd::strip MN 3] 2.00 [lbd::strip MP 1] 2.00
lbd::pin A input [lbd::strip MN 1] 1.235
lbd::pin Y output [lbd::strip MN 3] 1.235
lbd::finish $folder
