// Two inverters, for the readers' tests.
module pair (in, out);
  input in;
  output out;
  wire n1;

  sa_inv_1 u1 (.A(in), .Y(n1));
  sa_inv_1 u2 (.A(n1), .Y(out));
endmodule
