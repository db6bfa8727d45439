* Footed buffer shaped like an extraction with resistor pieces, for the budget tests
.subckt lbd_fbuf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X
X0 dyn__1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.25
X1 ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X2 dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=1
X3 dyn__2 A foot VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.5
X4 foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X5 X dyn VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
X6 X dyn sn VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X7 sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
R0 dyn dyn__1 12.5
R1 dyn__2 dyn 8.1
C0 dyn VGND 1.2f
C1 X VGND 0.8f
.ends
