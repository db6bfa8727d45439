* Review cells
* The subcircuits lbd_fbuf_1 and lbd_buf_1 are written from the schematics
* cells/lbd_fbuf_1/lbd_fbuf_1.cdl and cells/lbd_buf_1/lbd_buf_1.cdl and must be
* kept equal to them in devices, nets, models, W, L and finger count m (W/L in
* um). tests/test_review_runner.tcl compares them device by device.
*
* Junctions are the drawn AD, AS, PD and PS of the schematics, per finger,
* rather than one diffusion length for every device, because the drawn strips
* differ between drain and source and between inner and end fingers, which one
* length cannot give. The parameter junctions scales all four. It is 1 by
* default, and a deck sets it to 0 for a cell without junction areas.
*
* The stacks standing in for lbd_and2_1, lbd_and3_1 and the P half of
* lbd_black_1 are not drawn yet. Every evaluate device takes the evaluate size
* of lbd_fbuf_1 (6 fingers of 0.59/0.15) and the foot takes its foot size (4
* fingers of 0.49/0.15). The other devices are those of the buffer with the
* same footing. Each device keeps the junctions of the device it copies.
* These copies, and the separate devices of case3_sleep_stack.sp, must be
* changed with the buffers, because only the buffers are compared with their
* schematics.

* Footed buffer
.subckt lbd_fbuf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X junctions=1
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=3 ad={0.1218*junctions} as={0.1624*junctions} pd={1.13*junctions} ps={1.507*junctions}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad={0.1218*junctions} as={0.2436*junctions} pd={1.13*junctions} ps={2.26*junctions}
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad={0.1218*junctions} as={0.1218*junctions} pd={1.13*junctions} ps={1.13*junctions}
XMEVAL dyn A foot VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad={0.09735*junctions} as={0.1259*junctions} pd={0.92*junctions} ps={1.213*junctions}
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 m=4 ad={0.1164*junctions} as={0.08085*junctions} pd={1.21*junctions} ps={0.82*junctions}
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 m=4 ad={0.1089*junctions} as={0.1568*junctions} pd={0.99*junctions} ps={1.465*junctions}
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad={0.0693*junctions} as={0.08453*junctions} pd={0.75*junctions} ps={0.9275*junctions}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad={0.09975*junctions} as={0.0693*junctions} pd={1.105*junctions} ps={0.75*junctions}
.ends

* Footless buffer
.subckt lbd_buf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X junctions=1
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=5 ad={0.1218*junctions} as={0.1462*junctions} pd={1.13*junctions} ps={1.356*junctions}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad={0.1218*junctions} as={0.2436*junctions} pd={1.13*junctions} ps={2.26*junctions}
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad={0.1218*junctions} as={0.1218*junctions} pd={1.13*junctions} ps={1.13*junctions}
XMEVAL dyn A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 m=4 ad={0.08085*junctions} as={0.1164*junctions} pd={0.82*junctions} ps={1.21*junctions}
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 m=4 ad={0.1023*junctions} as={0.1472*junctions} pd={0.95*junctions} ps={1.405*junctions}
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 m=4 ad={0.099*junctions} as={0.1207*junctions} pd={0.93*junctions} ps={1.153*junctions}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 m=3 ad={0.099*junctions} as={0.128*junctions} pd={0.93*junctions} ps={1.227*junctions}
.ends

* Footed stand-in for lbd_and2_1, the footed buffer with a second evaluate device
.subckt stack2_footed CLK A B SLEEP SLEEP_B VGND VNB VPB VPWR X junctions=1
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=3 ad={0.1218*junctions} as={0.1624*junctions} pd={1.13*junctions} ps={1.507*junctions}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad={0.1218*junctions} as={0.2436*junctions} pd={1.13*junctions} ps={2.26*junctions}
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad={0.1218*junctions} as={0.1218*junctions} pd={1.13*junctions} ps={1.13*junctions}
XMEVALA dyn A mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad={0.09735*junctions} as={0.1259*junctions} pd={0.92*junctions} ps={1.213*junctions}
XMEVALB mid B foot VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad={0.09735*junctions} as={0.1259*junctions} pd={0.92*junctions} ps={1.213*junctions}
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 m=4 ad={0.1164*junctions} as={0.08085*junctions} pd={1.21*junctions} ps={0.82*junctions}
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 m=4 ad={0.1089*junctions} as={0.1568*junctions} pd={0.99*junctions} ps={1.465*junctions}
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad={0.0693*junctions} as={0.08453*junctions} pd={0.75*junctions} ps={0.9275*junctions}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad={0.09975*junctions} as={0.0693*junctions} pd={1.105*junctions} ps={0.75*junctions}
.ends

* Footed stand-in for lbd_and3_1
.subckt stack3_footed CLK A B C SLEEP SLEEP_B VGND VNB VPB VPWR X junctions=1
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=3 ad={0.1218*junctions} as={0.1624*junctions} pd={1.13*junctions} ps={1.507*junctions}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad={0.1218*junctions} as={0.2436*junctions} pd={1.13*junctions} ps={2.26*junctions}
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad={0.1218*junctions} as={0.1218*junctions} pd={1.13*junctions} ps={1.13*junctions}
XMEVALA dyn A mid1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad={0.09735*junctions} as={0.1259*junctions} pd={0.92*junctions} ps={1.213*junctions}
XMEVALB mid1 B mid2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad={0.09735*junctions} as={0.1259*junctions} pd={0.92*junctions} ps={1.213*junctions}
XMEVALC mid2 C foot VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad={0.09735*junctions} as={0.1259*junctions} pd={0.92*junctions} ps={1.213*junctions}
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 m=4 ad={0.1164*junctions} as={0.08085*junctions} pd={1.21*junctions} ps={0.82*junctions}
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 m=4 ad={0.1089*junctions} as={0.1568*junctions} pd={0.99*junctions} ps={1.465*junctions}
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad={0.0693*junctions} as={0.08453*junctions} pd={0.75*junctions} ps={0.9275*junctions}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad={0.09975*junctions} as={0.0693*junctions} pd={1.105*junctions} ps={0.75*junctions}
.ends

* Footless stand-in for the P half of lbd_black_1 (P = PH & PL), the footless
* buffer with two evaluate devices of the footed buffer's size
.subckt stack2_footless CLK PH PL SLEEP SLEEP_B VGND VNB VPB VPWR P junctions=1
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 m=5 ad={0.1218*junctions} as={0.1462*junctions} pd={1.13*junctions} ps={1.356*junctions}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad={0.1218*junctions} as={0.2436*junctions} pd={1.13*junctions} ps={2.26*junctions}
XMKEEP dyn P ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad={0.1218*junctions} as={0.1218*junctions} pd={1.13*junctions} ps={1.13*junctions}
XMEVALH dyn PH mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad={0.09735*junctions} as={0.1259*junctions} pd={0.92*junctions} ps={1.213*junctions}
XMEVALL mid PL VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 m=6 ad={0.09735*junctions} as={0.1259*junctions} pd={0.92*junctions} ps={1.213*junctions}
XMUP P dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 m=4 ad={0.1023*junctions} as={0.1472*junctions} pd={0.95*junctions} ps={1.405*junctions}
XMDN P dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 m=4 ad={0.099*junctions} as={0.1207*junctions} pd={0.93*junctions} ps={1.153*junctions}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 m=3 ad={0.099*junctions} as={0.128*junctions} pd={0.93*junctions} ps={1.227*junctions}
.ends
