// A cell that config/cells.toml does not define.
module pair (in, out);
  input in;
  output out;
  wire n1;

  sa_inv_1 u1 (.A(in), .Y(n1));
  sa_inv_9 u2 (.A(n1), .Y(out));
endmodule
