* Footed leakage-biased domino AND2
* Junction areas (um2) and perimeters (um) are those of the drawn strips, per finger.
* A is at the top of the stack and the foot at the bottom. With the foot at the top, dyn would
* share its charge with stack nodes left low by the last evaluation at every CLK rise.
.SUBCKT lbd_and2_1 CLK A B SLEEP SLEEP_B VGND VNB VPB VPWR X

* precharge, keeper and PMOS sleep device
MPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.74 L=0.25 m=14 AD=0.1073 AS=0.1226 PD=1.03 PS=1.177
MKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
MKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 AD=0.2436 AS=0.1218 PD=2.26 PS=1.13

* evaluate stack and foot
MEVAL_A dyn A mid VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15 m=4 AD=0.09735 AS=0.1401 PD=0.92 PS=1.36
MEVAL_B mid B foot VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15 m=4 AD=0.09735 AS=0.1187 PD=0.92 PS=1.14
MFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15 m=7 AD=0.09735 AS=0.1096 PD=0.92 PS=1.046

* static output and NMOS sleep device
MUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.66 L=0.15 m=4 AD=0.1089 AS=0.1568 PD=0.99 PS=1.465
MDN X dyn sn VNB sky130_fd_pr__nfet_01v8 W=0.60 L=0.15 m=4 AD=0.099 AS=0.1208 PD=0.93 PS=1.153
MSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.60 L=0.15 m=3 AD=0.099 AS=0.128 PD=0.93 PS=1.227
.ENDS
