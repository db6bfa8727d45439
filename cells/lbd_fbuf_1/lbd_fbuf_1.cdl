* Footed leakage-biased domino buffer
* Junction areas (um2) and perimeters (um) are those of the drawn strips, per finger.
.SUBCKT lbd_fbuf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X

* precharge, keeper and PMOS sleep device
MPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 m=3 AD=0.1218 AS=0.1624 PD=1.13 PS=1.507
MKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
MKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.5 AD=0.1218 AS=0.1218 PD=1.13 PS=1.13

* evaluate and foot
MEVAL dyn A foot VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15 m=6 AD=0.09735 AS=0.1259 PD=0.92 PS=1.213
MFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.49 L=0.15 m=4 AD=0.1164 AS=0.08085 PD=1.21 PS=0.82

* static output and NMOS sleep device
MUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.66 L=0.15 m=4 AD=0.1089 AS=0.1568 PD=0.99 PS=1.465
MDN X dyn sn VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4 AD=0.0693 AS=0.08453 PD=0.75 PS=0.9275
MSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2 AD=0.09975 AS=0.0693 PD=1.105 PS=0.75
.ENDS
