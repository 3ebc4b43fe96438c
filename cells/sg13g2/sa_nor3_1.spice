* sa_nor3_1: Y = !(A | B | C)
.subckt sa_nor3_1 Y A B C VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMNC Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMPA pab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XMPB pbc B pab VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XMPC Y C pbc VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
.ends
