// Two-output cells: every pin connected (u0), the false rail written open (u1), the false rail
// not written at all (u2, as write_verilog leaves an unconnected pin out); pins out of CDL order.
module dual (a_t, a_f, b_t, b_f, x_t, x_f, y_t);
 input [1:0] a_t;
 input [1:0] a_f;
 input b_t;
 input b_f;
 output x_t;
 output x_f;
 output y_t;

 wire n_t;
 wire n_f;

 upd_wddl_and2_1 u0 (.X_F(n_f), .X_T(n_t), .A_T(a_t[0]), .A_F(a_f[0]), .B_T(b_t), .B_F(b_f));
 upd_wddl_and2_1 u1 (.A_T(n_t), .A_F(n_f), .B_T(a_t[1]), .B_F(a_f[1]), .X_T(y_t), .X_F());
 upd_wddl_and2_1 \u2/x  (.A_T(n_t), .A_F(n_f), .B_T(a_t[1]), .B_F(a_f[1]), .X_T(x_t));
 upd_inv_1 u3 (.A(n_f), .Y(x_f));
endmodule
