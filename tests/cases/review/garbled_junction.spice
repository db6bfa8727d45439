* Footed buffer with a garbled drain perimeter
.subckt lbd_fbuf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X junctions=1
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=3 ad={0.1218*junctions} as={0.1624*junctions} pd={1.13*junctions} ps={1.507*junctions}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad={0.1218*junctions} as={0.2436*junctions} pd={1.13*junctions} ps={2.26*junctions}
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad={0.1218*junctions} as={0.1218*junctions} pd={1.13*junctions} ps={1.13*junctions}
XMEVAL dyn A foot VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad={0.09735*junctions} as={0.1259*junctions} pd={0.92*junctions} ps={1.213*junctions}
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 m=4 ad={0.1164*junctions} as={0.08085*junctions} pd={1.21*junctions} ps={0.82*junctions}
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 m=4 ad={0.1089*junctions} as={0.1568*junctions} pd={0.99*junction} ps={1.465*junctions}
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad={0.0693*junctions} as={0.08453*junctions} pd={0.75*junctions} ps={0.9275*junctions}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad={0.09975*junctions} as={0.0693*junctions} pd={1.105*junctions} ps={0.75*junctions}
.ends
