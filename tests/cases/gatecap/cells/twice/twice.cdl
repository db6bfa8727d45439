* Doubled and foreign gates on the sleep pins
.SUBCKT twice CLK SLEEP SLEEP_B VGND VNB VPB VPWR X

MONE ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
MTWO kt SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 m=2 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
MOTHER sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.0693 AS=0.0693 PD=0.75 PS=0.75
MDRAIN SLEEP CLK X VNB sky130_fd_pr__nfet_01v8 W = 0.42 L = 0.15 AD=0.0693 AS=0.0693 PD=0.75 PS=0.75
.ENDS
