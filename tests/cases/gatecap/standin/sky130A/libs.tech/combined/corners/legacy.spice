* Stand-in legacy models, which the bench must not read
.subckt sky130_fd_pr__nfet_01v8 d g s b
garbled line
.ends
