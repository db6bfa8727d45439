* Stand-in for the extracted lbd_black_1: its ports only
.subckt lbd_black_1 CLK GH PH GL PL SLEEP SLEEP_B VGND VNB VPB VPWR G P
.ends
