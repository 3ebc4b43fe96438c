* sa_nand2_1: Y = !(A & B)
.subckt sa_nand2_1 Y A B VDD VSS
XMNA Y A nmid VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMNB nmid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XMPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
.ends
