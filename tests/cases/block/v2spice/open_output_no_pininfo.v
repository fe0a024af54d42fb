// An output left open on a cell whose CDL has no *.PININFO: its direction is unknown, an error.
module open_output_no_pininfo (a, y);
 input a;
 output y;
 upd_nopin_1 u0 (.A(a));
 upd_inv_1 u1 (.A(a), .Y(y));
endmodule
