* Stand-in for the extracted lbd_and2_1: its ports only
.subckt lbd_and2_1 CLK A B SLEEP SLEEP_B VGND VNB VPB VPWR X
.ends
