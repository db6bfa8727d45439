* Footed buffer whose static stage reads another net than dyn, for the budget tests
.subckt lbd_fbuf_1 CLK A SLEEP SLEEP_B VGND VNB VPB VPWR X
XMPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMKS ks SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XMKEEP dyn X ks VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1.0
XMEVAL dyn A foot VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.5
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMUP X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15
XMDN X mid sn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSN sn SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends lbd_fbuf_1
