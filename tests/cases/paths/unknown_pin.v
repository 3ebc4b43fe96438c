// sa_inv_1 has no pin B.
module pair (in, out);
  input in;
  output out;
  wire n1;

  sa_inv_1 u1 (.A(in), .Y(n1));
  sa_inv_1 u2 (.A(n1), .B(1'b0), .Y(out));
endmodule
