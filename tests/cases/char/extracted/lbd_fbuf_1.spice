* Stand-in for the extracted lbd_fbuf_1: its ports only
.subckt lbd_fbuf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X
.ends
