// An input rail not written at all.
module missing_input (a_t, a_f, b_t, x_t, x_f);
 input a_t;
 input a_f;
 input b_t;
 output x_t;
 output x_f;
 upd_wddl_and2_1 u0 (.A_T(a_t), .A_F(a_f), .B_T(b_t), .X_T(x_t), .X_F(x_f));
endmodule
