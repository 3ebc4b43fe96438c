// Two inverters into a three-state buffer whose enable is a port of its own.
module derate_path (in, en_b, out);
  input in, en_b;
  output out;
  wire n1, n2;
  sa_inv_1 u1 (.A(in), .Y(n1));
  sa_inv_1 u2 (.A(n1), .Y(n2));
  sa_ebufn_1 u3 (.A(n2), .TE_B(en_b), .Z(out));
endmodule
