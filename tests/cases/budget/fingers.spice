* Footed buffer drawn with two fingers per device and resistor pieces, for the budget tests
.subckt lbd_fbuf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X
X0 dyn__1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.1 as=0.1 ps=1.1 w=0.42 l=0.25
X1 VPWR CLK dyn__2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.1 as=0.1 ps=1.1 w=0.42 l=0.25
X2 VPWR SLEEP ks VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.1 as=0.1 ps=1.1 w=0.42 l=1
X3 ks__1 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.1 as=0.1 ps=1.1 w=0.42 l=1
X4 ks X dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=1
X5 dyn__2 X__1 ks__1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=1
X6 dyn A foot VNB sky130_fd_pr__nfet_01v8_lvt ad=0.17 pd=1.76 as=0.09 ps=0.88 w=0.59 l=0.15
X7 foot A dyn__1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.09 pd=0.88 as=0.17 ps=1.76 w=0.59 l=0.15
X8 foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.09 pd=0.88 as=0.17 ps=1.76 w=0.59 l=0.15
X9 VGND CLK foot__1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.17 pd=1.76 as=0.09 ps=0.88 w=0.59 l=0.15
X10 X dyn VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.54 as=0.14 ps=1.54 w=1 l=0.15
X11 VPWR dyn__1 X__1 VPB sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.54 as=0.14 ps=1.54 w=1 l=0.15
X12 sn dyn X VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.9 as=0.18 ps=1.8 w=0.65 l=0.15
X13 X__1 dyn__2 sn VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.9 as=0.18 ps=1.8 w=0.65 l=0.15
X14 VGND SLEEP_B sn VNB sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.8 as=0.09 ps=0.9 w=0.65 l=0.15
X15 sn__1 SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.8 as=0.09 ps=0.9 w=0.65 l=0.15
R0 dyn dyn__1 10.2
R1 dyn__1 dyn__2 7.4
R2 ks ks__1 5.0
R3 X__1 X 6.1
R4 foot foot__1 3.3
R5 sn__1 sn 2.8
C0 dyn VGND 1.5f
C1 X VGND 1.1f
.ends
