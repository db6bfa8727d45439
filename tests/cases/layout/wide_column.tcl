# lvt fingers under an hvt finger wider than the column allows

lbd::begin wide_column 8
lbd::device MN sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 1.20 2
lbd::device MP sky130_fd_pr__pfet_01v8_hvt 0.84 0.25 1.50
lbd::finish $folder
