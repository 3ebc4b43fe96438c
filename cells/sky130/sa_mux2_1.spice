* sa_mux2_1: X = S ? A1 : A0
* An inverting mux stage with its own select inverter, then an output inverter.
.subckt sa_mux2_1 A0 A1 S VGND VNB VPB VPWR X
XMNS sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN0 m A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0S n0 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 m A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1S n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 m A0 p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP0S p0 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 m A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1S p1 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNX X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
