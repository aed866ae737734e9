# Honlo calibration constraints

current_design honlo_cal

# Clocks
create_clock -name ref -period 25.0 [get_ports ref_clk]

# Take div at 2.27 GHz over 16, above the fastest VCO that the tuning bench prints on the extracted core
# (2.133 GHz at ss_cold, code 0 and the lowest vtune), which leaves the div counter margin
create_clock -name div -period 7.048 [get_ports div]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Outputs to the bank, divider and core
set_output_delay -max 12.5 -clock ref [get_ports {code[*] run done fail settle}]
set_output_delay -min 0.0 -clock ref [get_ports {code[*] run done fail settle}]

# Crossings
# The count is read two reference cycles after run falls while the divider holds div low, so its paths get one reference period and no hold check.
# One period is below the 30 ns that run's output budget and a last div period leave of the 50 ns.
set_max_delay -ignore_clock_latency 25.0 -from [get_clocks div] -to [get_clocks ref]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref]

# counter_clear_n is released one reference cycle before run rises and div stays low for 8 VCO periods after that, so its recovery gets one reference period and no removal check.
set_max_delay -ignore_clock_latency 25.0 -from [get_clocks ref] -to [get_clocks div]
set_false_path -hold -from [get_clocks ref] -to [get_clocks div]

# en is asynchronous and reaches the registers only through the reset synchroniser.
set_false_path -from [get_ports en]
