// write_verilog style: bus ports, escaped names, pins out of CDL order, line breaks
module chain (a,
    y,
    \en$1 );
 input [1:0] a;
 output y;
 input \en$1 ;

 wire n1;
 wire \n[2] ;

 upd_inv_1 u0 (.Y(n1),
    .A(a[1]));
 upd_nand2_1 \u1/x  (.A(n1),
    .B(\en$1 ),
    .Y(\n[2] ));
 upd_inv_1 u2 (.A(\n[2] ),
    .Y(y));
endmodule
