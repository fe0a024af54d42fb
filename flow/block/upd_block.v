// Upduo spine block: four chains of four upd_inv_1 (16 cells), a gate-level netlist the flow
// takes as synthesised (SYNTH_NETLIST_FILES), so no yosys/abc pass can merge inverter pairs.
// Chain c: a[c] -> c<c>_0 -> c<c>_1 -> c<c>_2 -> c<c>_3 -> y[c].
module upd_block (a, y);
  input  [3:0] a;
  output [3:0] y;
  wire n0_1, n0_2, n0_3;
  wire n1_1, n1_2, n1_3;
  wire n2_1, n2_2, n2_3;
  wire n3_1, n3_2, n3_3;

  upd_inv_1 c0_0 (.A(a[0]), .Y(n0_1));
  upd_inv_1 c0_1 (.A(n0_1), .Y(n0_2));
  upd_inv_1 c0_2 (.A(n0_2), .Y(n0_3));
  upd_inv_1 c0_3 (.A(n0_3), .Y(y[0]));
  upd_inv_1 c1_0 (.A(a[1]), .Y(n1_1));
  upd_inv_1 c1_1 (.A(n1_1), .Y(n1_2));
  upd_inv_1 c1_2 (.A(n1_2), .Y(n1_3));
  upd_inv_1 c1_3 (.A(n1_3), .Y(y[1]));
  upd_inv_1 c2_0 (.A(a[2]), .Y(n2_1));
  upd_inv_1 c2_1 (.A(n2_1), .Y(n2_2));
  upd_inv_1 c2_2 (.A(n2_2), .Y(n2_3));
  upd_inv_1 c2_3 (.A(n2_3), .Y(y[2]));
  upd_inv_1 c3_0 (.A(a[3]), .Y(n3_1));
  upd_inv_1 c3_1 (.A(n3_1), .Y(n3_2));
  upd_inv_1 c3_2 (.A(n3_2), .Y(n3_3));
  upd_inv_1 c3_3 (.A(n3_3), .Y(y[3]));
endmodule
