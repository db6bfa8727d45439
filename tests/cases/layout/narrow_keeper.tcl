# Keeper drawn under the narrowest binned width

lbd::begin narrow_keeper 4
lbd::device MKEEP sky130_fd_pr__pfet_01v8_hvt 0.41 0.50 0.90
lbd::finish $folder
