* sa_a22oi_1: Y = !((A1 & A2) | (B1 & B2))
.subckt sa_a22oi_1 Y A1 A2 B1 B2 VDD VSS
XMNA1 Y A1 na VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMNA2 na A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMNB1 Y B1 nb VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMNB2 nb B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMPA1 pmid A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XMPA2 pmid A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XMPB1 Y B1 pmid VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XMPB2 Y B2 pmid VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
.ends
