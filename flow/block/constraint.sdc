# Upduo block constraints.  Every value here is spec/block.spec's;
# tests/block/check_sdc.py compares the two and fails on any difference.
# The block is combinational: a virtual clock (no source pin, so no clock tree) times the
# input-to-output paths through the IO delays.  Units: ns, pF (the Liberty's).
create_clock -name vclk -period 2.0
set_input_delay 0.4 -clock vclk [all_inputs]
set_output_delay 0.4 -clock vclk [all_outputs]
set_driving_cell -lib_cell upd_inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 0.75 [current_design]
set_max_capacitance 0.2 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
