// One pass through every cell and combinational arc kind of the library, side inputs tied.
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8;

  sa_inv_1 u1 (.A(in), .Y(n1));
  sa_buf_1 u2 (.A(n1), .X(n2));
  sa_nand2_1 u3 (.A(n2), .B(1'b1), .Y(n3));
  sa_nor3_1 u4 (.A(1'b0), .B(1'b0), .C(n3), .Y(n4));
  // A1 = 1, A2 = 0 is the slowest side state of B1, the one that its tables hold
  sa_a22oi_1 u5 (.A1(1'b1), .A2(1'b0), .B1(n4), .B2(1'b1), .Y(n5));

  // opposite data ties, so each half of the select is timed on both edges
  sa_mux2_1 u6 (.A0(1'b0), .A1(1'b1), .S(n5), .X(n6));
  sa_mux2_1 u7 (.A0(1'b1), .A1(1'b0), .S(n6), .X(n7));

  sa_inv_4 u8 (.A(n7), .Y(n8));
  sa_ebufn_2 u9 (.A(n8), .TE_B(1'b0), .Z(out));
endmodule
