* sa_ebufn_2: Z = A while TE_B is low, else high impedance
* !A drives the devices at the rails, and the enable devices next to Z take te = !TE_B and
* teb = !te, so both enable edges are internal. While Z is released, XMNK holds nz at ground
* and XMPK holds pz at VDD. Without them nz kept VDD less a threshold from the last time Z
* was driven high, and dumped it onto Z as te rose, a step of a fifth of the swing before teb
* let XMPT drive, so the 20 percent crossing of an enable to 1 jumped between loads.
.subckt sa_ebufn_2 Z A TE_B VDD VSS
XMNA an A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMPA an A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XMNE te TE_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06
XMPE te TE_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XMNB teb te VSS VSS sg13_lv_nmos w=0.55u l=0.13u ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06
XMPB teb te VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
XMPD pz an VDD VDD sg13_lv_pmos w=2.24u l=0.13u ad=7.616e-13 as=7.616e-13 pd=5.16e-06 ps=5.16e-06
XMPT Z teb pz VDD sg13_lv_pmos w=2.24u l=0.13u ad=7.616e-13 as=7.616e-13 pd=5.16e-06 ps=5.16e-06
XMND nz an VSS VSS sg13_lv_nmos w=1.48u l=0.13u ad=5.032e-13 as=5.032e-13 pd=3.64e-06 ps=3.64e-06
XMNT Z te nz VSS sg13_lv_nmos w=1.48u l=0.13u ad=5.032e-13 as=5.032e-13 pd=3.64e-06 ps=3.64e-06
XMNK nz teb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
XMPK pz te VDD VDD sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
.ends
