* Review cells
* The subcircuits lbd_fbuf_1 and lbd_buf_1 are written from the schematics
* cells/lbd_fbuf_1/lbd_fbuf_1.cdl and cells/lbd_buf_1/lbd_buf_1.cdl and must be
* kept equal to them in devices, nets, models, W and L (W/L in um).
* tests/test_review_runner.tcl compares them line by line.
*
* The stacks standing in for lbd_and2_1, lbd_and3_1 and the P half of
* lbd_black_1 are not drawn yet. Every evaluate device takes the evaluate size
* of lbd_fbuf_1 (0.59/0.5) and the foot takes its foot size (0.59/0.15). The
* other devices are those of the buffer with the same footing.
*
* The parameter diffusion is the drain and source length in um, which sets
* junction area and perimeter. It is 0, as in a schematic, unless a deck sets it.
.func perimeter(width, length) {length > 0 ? 2 * (width + length) : 0}

* Footed buffer
.subckt lbd_fbuf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X diffusion=0
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1.0 ad={0.84*diffusion} as={0.84*diffusion} pd={perimeter(0.84, diffusion)} ps={perimeter(0.84, diffusion)}
XMEVAL dyn A foot VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.5 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad={0.48*diffusion} as={0.48*diffusion} pd={perimeter(0.48, diffusion)} ps={perimeter(0.48, diffusion)}
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
.ends

* Footless buffer
.subckt lbd_buf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X diffusion=0
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1.0 ad={0.84*diffusion} as={0.84*diffusion} pd={perimeter(0.84, diffusion)} ps={perimeter(0.84, diffusion)}
XMEVAL dyn A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*diffusion} as={0.42*diffusion} pd={perimeter(0.42, diffusion)} ps={perimeter(0.42, diffusion)}
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
.ends

* Footed stand-in for lbd_and2_1, the footed buffer with a second evaluate device
.subckt stack2_footed CLK A B SLEEP SLEEP_B VGND VNB VPB VPWR X diffusion=0
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1.0 ad={0.84*diffusion} as={0.84*diffusion} pd={perimeter(0.84, diffusion)} ps={perimeter(0.84, diffusion)}
XMEVALA dyn A mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.5 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMEVALB mid B foot VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.5 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad={0.48*diffusion} as={0.48*diffusion} pd={perimeter(0.48, diffusion)} ps={perimeter(0.48, diffusion)}
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
.ends

* Footed stand-in for lbd_and3_1
.subckt stack3_footed CLK A B C SLEEP SLEEP_B VGND VNB VPB VPWR X diffusion=0
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1.0 ad={0.84*diffusion} as={0.84*diffusion} pd={perimeter(0.84, diffusion)} ps={perimeter(0.84, diffusion)}
XMEVALA dyn A mid1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.5 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMEVALB mid1 B mid2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.5 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMEVALC mid2 C foot VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.5 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad={0.48*diffusion} as={0.48*diffusion} pd={perimeter(0.48, diffusion)} ps={perimeter(0.48, diffusion)}
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
.ends

* Footless stand-in for the P half of lbd_black_1 (P = PH & PL), the footless
* buffer with two evaluate devices of the footed buffer's size
.subckt stack2_footless CLK PH PL SLEEP SLEEP_B VGND VNB VPB VPWR P diffusion=0
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKEEP dyn P ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1.0 ad={0.84*diffusion} as={0.84*diffusion} pd={perimeter(0.84, diffusion)} ps={perimeter(0.84, diffusion)}
XMEVALH dyn PH mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.5 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMEVALL mid PL VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.5 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMUP P dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*diffusion} as={0.42*diffusion} pd={perimeter(0.42, diffusion)} ps={perimeter(0.42, diffusion)}
XMDN P dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
.ends
