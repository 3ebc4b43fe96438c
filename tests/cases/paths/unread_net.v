// n2 is driven and read by nothing.
module pair (in, out);
  input in;
  output out;
  wire n1, n2;

  sa_inv_1 u1 (.A(in), .Y(n1));
  sa_inv_1 u2 (.A(n1), .Y(out));
  sa_inv_1 u3 (.A(n1), .Y(n2));
endmodule
