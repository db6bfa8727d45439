# Four fingers that run past the right side of the cell

lbd::begin outside 6
lbd::device MN sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 0.805 4
lbd::finish $folder
