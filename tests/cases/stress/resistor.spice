* an inverter with a resistor in its subcircuit
.subckt sa_inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R1 Y VPWR 10k
.ends
