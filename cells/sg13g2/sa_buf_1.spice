* sa_buf_1: X = A
.subckt sa_buf_1 X A VDD VSS
XMN0 xb A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06
XMP0 xb A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
XMNX X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMPX X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
.ends
