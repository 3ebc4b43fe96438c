*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE ""
*VENDOR "serviceage"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

// n1 has two segments of 100 ohm and 0.002 pF
*D_NET n1 0.004
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 0.001
2 n1:1 0.002
3 u2:A 0.001
*RES
1 u1:Y n1:1 100
2 n1:1 u2:A 100
*END

*D_NET out 0.003
*CONN
*I u2:Y O *C 1.0 2.0 *D sa_inv_1
*P out O
*CAP
1 u2:Y 0.0015
2 out 0.0015
*RES
1 u2:Y out 50
*END
