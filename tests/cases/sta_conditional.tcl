# A case of tests/test_conditional.py: the rise of x from a, free and with b held by case analysis.
# LIBRARY is replaced by the library's path.
read_liberty LIBRARY
read_verilog sta_conditional.v
link_design sta_conditional
set_input_transition 0.1 [all_inputs]
set_load 0.002 [get_ports x]

proc rise_of_x {label} {
    set paths [find_timing_paths -from [get_ports a] -rise_to [get_ports x] -unconstrained]
    puts "$label [format %.6f [get_property [get_property [lindex $paths 0] endpoint] arrival_max_rise]]"
}

rise_of_x free
set_case_analysis 0 [get_ports b]
rise_of_x b_low
set_case_analysis 1 [get_ports b]
rise_of_x b_high
