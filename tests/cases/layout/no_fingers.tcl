# A device of no fingers

lbd::begin no_fingers 6
lbd::device MN sky130_fd_pr__nfet_01v8_lvt 0.59 0.15 1.20 0
lbd::finish $folder
