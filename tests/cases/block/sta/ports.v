// Ports of the written STA cases (check_sta.py's NETLIST argument): a dual-rail bus in, a pair out.
module upd_block (a_t, a_f, x_t, x_f);
  input  [1:0] a_t;
  input  [1:0] a_f;
  output x_t;
  output x_f;
endmodule
