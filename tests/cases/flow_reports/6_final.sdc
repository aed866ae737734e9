current_design honlo_cal
create_clock -name ref -period 25.0000 [get_ports {ref_clk}]
create_clock -name div -period 7.0480 [get_ports {div}]
set_propagated_clock [get_clocks {div}]
set_propagated_clock [get_clocks {ref}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
