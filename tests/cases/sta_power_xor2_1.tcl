# Power of u1 in sta_power_xor2_1.v, with $library set by the caller
read_liberty $library
read_verilog [file join [file dirname [info script]] sta_power_xor2_1.v]
link_design top

create_clock -name clk -period 10
set_input_transition 0.0531329 [all_inputs]
set_load 0.0332277 [all_outputs]
set_power_activity -input -activity 0.2 -duty 0.5

report_power -instances [get_cells u1] -digits 6
