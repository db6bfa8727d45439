* Footed leakage-biased domino black cell
* Junction areas (um2) and perimeters (um) are those of the drawn strips, per finger.
.SUBCKT lbd_black_1 CLK GH PH GL PL SLEEP SLEEP_B VGND VNB VPB VPWR G P

* precharge, keepers and PMOS sleep devices
MPRE_G dyn_g CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 m=7 AD=0.1218 AS=0.1218 PD=1.13 PS=1.13
MPRE_P dyn_p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 m=7 AD=0.1392 AS=0.1218 PD=1.291 PS=1.13
MKS_G ks_g SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 AD=0.1218 AS=0.1218 PD=1.13 PS=1.13
MKS_P ks_p SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.25 AD=0.1218 AS=0.1218 PD=1.13 PS=1.13
MKEEP_G dyn_g G ks_g VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 AD=0.1218 AS=0.1218 PD=1.13 PS=1.13
MKEEP_P dyn_p P ks_p VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 AD=0.2436 AS=0.1218 PD=2.26 PS=1.13

* evaluate stacks and the foot shared by both halves
MEVAL_GH dyn_g GH foot VNB sky130_fd_pr__nfet_01v8_lvt W=0.49 L=0.15 m=2 AD=0.08085 AS=0.1164 PD=0.82 PS=1.21
MEVAL_GL dyn_g GL mid_g VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15 m=3 AD=0.1259 AS=0.09735 PD=1.213 PS=0.92
MEVAL_PHG mid_g PH foot VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15 m=3 AD=0.09735 AS=0.1259 PD=0.92 PS=1.213
MEVAL_PL dyn_p PL mid_p VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15 m=3 AD=0.1259 AS=0.09735 PD=1.213 PS=0.92
MEVAL_PHP mid_p PH foot VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15 m=3 AD=0.09735 AS=0.1259 PD=0.92 PS=1.213
MFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.49 L=0.15 m=8 AD=0.08973 AS=0.08085 PD=0.9175 PS=0.82

* static outputs and the NMOS sleep device of both halves
MUP_G G dyn_g VPWR VPB sky130_fd_pr__pfet_01v8 W=0.66 L=0.15 m=2 AD=0.1089 AS=0.2046 PD=0.99 PS=1.94
MUP_P P dyn_p VPWR VPB sky130_fd_pr__pfet_01v8 W=0.66 L=0.15 m=2 AD=0.1089 AS=0.2046 PD=0.99 PS=1.94
MDN_G G dyn_g sn VNB sky130_fd_pr__nfet_01v8 W=0.60 L=0.15 m=2 AD=0.099 AS=0.1425 PD=0.93 PS=1.375
MDN_P P dyn_p sn VNB sky130_fd_pr__nfet_01v8 W=0.60 L=0.15 m=2 AD=0.099 AS=0.1425 PD=0.93 PS=1.375
MSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.60 L=0.15 m=4 AD=0.099 AS=0.099 PD=0.93 PS=0.93
.ENDS
