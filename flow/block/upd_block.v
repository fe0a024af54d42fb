// Upduo block: a small dual-rail netlist that uses every logic cell of spec/cells.tsv (11 cells),
// a gate-level netlist the flow takes as synthesised (SYNTH_NETLIST_FILES), so no yosys/abc pass
// can merge or re-map cells.  Ports come in dual-rail pairs (docs/conventions.md): a bit v is
// carried by v_t (true rail) and v_f (false rail); a valid code has exactly one rail at 1, the
// spacer has both at 0.
//
// Function: x = &(a & b), i.e. x = a[0] & b[0] & a[1] & b[1] & a[2] & b[2] & a[3] & b[3]:
//   x_t = 1, x_f = 0 when every bit of a and b is 1; x_t = 0, x_f = 1 otherwise;
//   x_t = x_f = 0 (spacer) when the inputs are the spacer.
// Cells:
//   and0..and3   upd_wddl_and2_1   y[i] = a[i] & b[i]                  (yi_t, yi_f)
//   and01, and23 upd_wddl_and2_1   z01 = y[0] & y[1], z23 = y[2] & y[3]
//   and0123      upd_wddl_and2_1   z = z01 & z23                       (z_t, z_f)
//   inv_t0, inv_t1 upd_inv_1       x_t = ~~z_t   (two in series: the true rail stays true)
//   inv_f0, inv_f1 upd_inv_1       x_f = ~~z_f
// The nets between the two inverters of a rail (zi_t, zi_f) are inverted rails (1 in the
// spacer); the outputs are the spacer again.  Longest path: three upd_wddl_and2_1 and two upd_inv_1.
module upd_block (a_t, a_f, b_t, b_f, x_t, x_f);
  input  [3:0] a_t;
  input  [3:0] a_f;
  input  [3:0] b_t;
  input  [3:0] b_f;
  output x_t;
  output x_f;
  wire y0_t, y0_f, y1_t, y1_f, y2_t, y2_f, y3_t, y3_f;
  wire z01_t, z01_f, z23_t, z23_f;
  wire z_t, z_f, zi_t, zi_f;

  upd_wddl_and2_1 and0 (.A_T(a_t[0]), .A_F(a_f[0]), .B_T(b_t[0]), .B_F(b_f[0]), .X_T(y0_t), .X_F(y0_f));
  upd_wddl_and2_1 and1 (.A_T(a_t[1]), .A_F(a_f[1]), .B_T(b_t[1]), .B_F(b_f[1]), .X_T(y1_t), .X_F(y1_f));
  upd_wddl_and2_1 and2 (.A_T(a_t[2]), .A_F(a_f[2]), .B_T(b_t[2]), .B_F(b_f[2]), .X_T(y2_t), .X_F(y2_f));
  upd_wddl_and2_1 and3 (.A_T(a_t[3]), .A_F(a_f[3]), .B_T(b_t[3]), .B_F(b_f[3]), .X_T(y3_t), .X_F(y3_f));
  upd_wddl_and2_1 and01 (.A_T(y0_t), .A_F(y0_f), .B_T(y1_t), .B_F(y1_f), .X_T(z01_t), .X_F(z01_f));
  upd_wddl_and2_1 and23 (.A_T(y2_t), .A_F(y2_f), .B_T(y3_t), .B_F(y3_f), .X_T(z23_t), .X_F(z23_f));
  upd_wddl_and2_1 and0123 (.A_T(z01_t), .A_F(z01_f), .B_T(z23_t), .B_F(z23_f), .X_T(z_t), .X_F(z_f));
  upd_inv_1 inv_t0 (.A(z_t), .Y(zi_t));
  upd_inv_1 inv_t1 (.A(zi_t), .Y(x_t));
  upd_inv_1 inv_f0 (.A(z_f), .Y(zi_f));
  upd_inv_1 inv_f1 (.A(zi_f), .Y(x_f));
endmodule
