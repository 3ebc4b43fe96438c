* sa_a22oi_1: Y = !((A1 & A2) | (B1 & B2))
.subckt sa_a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMNA1 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 pmid A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA2 pmid A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB1 Y B1 pmid VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB2 Y B2 pmid VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
