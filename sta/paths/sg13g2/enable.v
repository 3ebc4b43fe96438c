// The enable of sa_ebufn_2 into two inverters, data input tied high.
module enable (en_b, out);
  input en_b;
  output out;
  wire z, n1;

  sa_ebufn_2 u1 (.A(1'b1), .TE_B(en_b), .Z(z));
  sa_inv_1 u2 (.A(z), .Y(n1));
  sa_inv_1 u3 (.A(n1), .Y(out));
endmodule
