# PRE_RESIZE_TCL and PRE_CTS_TCL hook, for a library without buffers (ours, so far).
# - resize: ORFS always runs repair_design, which stops with RSZ-0022 "no buffers found".
#   repair_design_helper becomes a report of the design-rule violations it would have repaired.
# - cts: clock_tree_synthesis stops with RSZ-0110 "no clock buffer candidates" before it looks
#   for clock nets.  When every clock is virtual (no source pin: no clock net, nothing to
#   build) it becomes a report saying so; a real clock still goes to TritonCTS (and fails).
# Nothing is waived: flow/block/sta.tcl fails the routed block on any timing or design-rule
# violation.  Both overrides stand down once the library has a buffer.
set upd_buffers 0
foreach upd_cell [get_lib_cells */*] {
  if { [get_property $upd_cell is_buffer] } {
    incr upd_buffers
  }
}
if { $upd_buffers == 0 } {
  proc repair_design_helper { } {
    puts "upduo: the library has no buffer; repair_design not run. Design-rule violations now:"
    report_check_types -max_slew -max_capacitance -max_fanout -violators
  }
  set upd_clock_sources 0
  foreach upd_clk [all_clocks] {
    incr upd_clock_sources [llength [get_property $upd_clk sources]]
  }
  if { $upd_clock_sources == 0 && [llength [info commands clock_tree_synthesis]] } {
    rename clock_tree_synthesis upd_orig_clock_tree_synthesis
    proc clock_tree_synthesis { args } {
      puts "upduo: every clock is virtual ([get_name [all_clocks]]); no clock net, no clock tree."
    }
  }
}
