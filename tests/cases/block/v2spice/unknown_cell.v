module bad (a, y);
 input a;
 output y;
 upd_buf_1 u0 (.A(a), .X(y));
endmodule
