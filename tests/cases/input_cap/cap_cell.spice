* a linear 2 fF input and a resistive output, for the charge deck
.subckt sa_cap A VGND VNB VPB VPWR Y
C1 A VGND 2f
R1 Y VGND 1k
.ends
