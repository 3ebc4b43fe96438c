* sa_ebufn_1: Z = A while TE_B is low, else high impedance
* A clocked output stage: the devices of !A sit at the rails, and the enable devices next to
* Z take te = !TE_B and teb = !te, so both enable edges are internal and their coupling
* into Z is of opposite sign. While Z is released, XMNK holds nz at ground and XMPK holds pz
* at VPWR, so every enable edge starts from the same inner nodes whatever the cell last drove.
* XMPB is as wide as XMPT: it lifts teb, which turns XMPT off and XMNK on as Z is released.
.subckt sa_ebufn_1 A TE_B VGND VNB VPB VPWR Z
XMNA an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNE te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPE te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNB teb te VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB teb te VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPD pz an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPT Z teb pz VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMND nz an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNT Z te nz VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNK nz teb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPK pz te VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
