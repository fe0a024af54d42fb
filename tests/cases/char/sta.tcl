# OpenSTA reads one Liberty file and times chain.v (tests/char/sta_check.py fills the env).
read_liberty $::env(UPD_LIB)
read_verilog $::env(UPD_VERILOG)
link_design $::env(UPD_TOP)
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition $::env(UPD_SLEW) [get_ports in]
set_load $::env(UPD_LOAD) [get_ports out]
report_checks -path_delay max -fields {slew cap input_pins} -digits 6
report_checks -path_delay min -fields {slew cap input_pins} -digits 6
