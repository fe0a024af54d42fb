// The open output's own net name (u0/X_F) is already a net of the module.
module open_output_name_taken (a_t, a_f, b_t, b_f, x_t, y);
 input a_t;
 input a_f;
 input b_t;
 input b_f;
 output x_t;
 output y;
 wire \u0/X_F ;
 upd_wddl_and2_1 u0 (.A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f), .X_T(x_t));
 upd_inv_1 u1 (.A(\u0/X_F ), .Y(y));
endmodule
