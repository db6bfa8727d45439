* Footless buffer schematic with no evaluate fingers
* Junction areas (um2) and perimeters (um) are those of the drawn strips, per finger.
.SUBCKT lbd_buf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X

* precharge, keeper and PMOS sleep device
MPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 m=5 AD=0.1218 AS=0.1462 PD=1.13 PS=1.356
MKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 AD=0.1218 AS=0.2436 PD=1.13 PS=2.26
MKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 AD=0.1218 AS=0.1218 PD=1.13 PS=1.13

* evaluate
MEVAL dyn A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.49 L=0.15 m=0 AD=0.08085 AS=0.1164 PD=0.82 PS=1.21

* static output and NMOS sleep device
MUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.62 L=0.15 m=4 AD=0.1023 AS=0.1472 PD=0.95 PS=1.405
MDN X dyn sn VNB sky130_fd_pr__nfet_01v8 W=0.60 L=0.15 m=4 AD=0.099 AS=0.1207 PD=0.93 PS=1.153
MSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.60 L=0.15 m=3 AD=0.099 AS=0.128 PD=0.93 PS=1.227
.ENDS
