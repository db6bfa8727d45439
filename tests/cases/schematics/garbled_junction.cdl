* Footed buffer with one fault planted for the schematic checks
.SUBCKT garbled_junction CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X
MPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25
MKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 AD=0.12 AS=0,24
MKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt W=0.84
+ L=0.5
MEVAL dyn A foot VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15
MFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15
MUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MDN X dyn sn VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
