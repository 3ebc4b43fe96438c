* sa_mux2_1: X = S ? A1 : A0
.subckt sa_mux2_1 X A0 A1 S VDD VSS
XMNS sb S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06
XMPS sb S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
XMN0 m A0 n0 VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMN0S n0 sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMN1 m A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMN1S n1 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMP0 m A0 p0 VDD sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMP0S p0 S VDD VDD sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMP1 m A1 p1 VDD sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMP1S p1 sb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNX X m VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMPX X m VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
.ends
