* Footless buffer as hand-written CDL, for the budget tests
.SUBCKT other A Y VGND VPWR
MX Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
.SUBCKT lbd_buf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X
MPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.25
MKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.0
MKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=1.0
MEVAL dyn A VGND VNB sky130_fd_pr__nfet_01v8_lvt W = 0.65 L = 0.15
MUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
MDN X dyn sn VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS
