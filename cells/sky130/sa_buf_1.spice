* sa_buf_1: X = A
* First stage below the kit's 0.52/0.79 to slow the inner node, which has no junction capacitance
.subckt sa_buf_1 A VGND VNB VPB VPWR X
XMN0 xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNX X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPX X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
