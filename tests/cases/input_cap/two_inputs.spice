* the ports of a two-input cell, for the text of the charge deck
.subckt sa_nand2_1 A B VGND VNB VPB VPWR Y
C1 A VGND 2f
C2 B VGND 2f
R1 Y VGND 1k
.ends
