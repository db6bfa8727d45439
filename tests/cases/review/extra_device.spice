* Footless buffer with a foot added
.subckt lbd_buf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X diffusion=0
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25 ad={0.74*diffusion} as={0.74*diffusion} pd={perimeter(0.74, diffusion)} ps={perimeter(0.74, diffusion)}
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1.0 ad={0.84*diffusion} as={0.84*diffusion} pd={perimeter(0.84, diffusion)} ps={perimeter(0.84, diffusion)}
XMEVAL dyn A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15 ad={0.59*diffusion} as={0.59*diffusion} pd={perimeter(0.59, diffusion)} ps={perimeter(0.59, diffusion)}
XMUP X dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*diffusion} as={0.42*diffusion} pd={perimeter(0.42, diffusion)} ps={perimeter(0.42, diffusion)}
XMDN X dyn sn VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad={0.61*diffusion} as={0.61*diffusion} pd={perimeter(0.61, diffusion)} ps={perimeter(0.61, diffusion)}
.ends
