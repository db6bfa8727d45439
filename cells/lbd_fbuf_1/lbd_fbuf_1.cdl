* Footed leakage-biased domino buffer
.SUBCKT lbd_fbuf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X

* precharge, keeper and PMOS sleep device
MPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.74 L=0.25
MKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.74 L=0.25
MKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=1.0

* evaluate and foot
* The evaluate device is long because its off current at ss peaks near L 0.5.
MEVAL dyn A foot VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.5
MFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.59 L=0.15

* static output and NMOS sleep device
MUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.48 L=0.15
MDN X dyn sn VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
MSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
.ENDS
