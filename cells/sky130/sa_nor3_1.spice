* sa_nor3_1: Y = !(A | B | C)
.subckt sa_nor3_1 A B C VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA pab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB pbc B pab VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPC Y C pbc VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
