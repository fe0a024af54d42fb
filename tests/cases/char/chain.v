// Three upd_inv_1 in a chain and one upd_tap_1: the netlist OpenSTA reads in tests/char.
module chain (in, out);
  input in;
  output out;
  wire n1, n2;
  upd_inv_1 u1 (.A(in), .Y(n1));
  upd_inv_1 u2 (.A(n1), .Y(n2));
  upd_inv_1 u3 (.A(n2), .Y(out));
  upd_tap_1 tap0 ();
endmodule
