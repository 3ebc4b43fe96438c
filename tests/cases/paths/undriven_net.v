// n2 is read and driven by nothing.
module pair (in, out);
  input in;
  output out;
  wire n1, n2;

  sa_inv_1 u1 (.A(in), .Y(n1));
  sa_nand2_1 u2 (.A(n1), .B(n2), .Y(out));
endmodule
