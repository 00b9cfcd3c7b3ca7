current_design phr_seq

# 1 MHz bench clock
create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# WAKE and the mode inputs are synchronised, RST_N is asynchronous; all are timed against
# the clock so that the paths into their first flops are still checked
set_input_delay 200 -clock clk [get_ports {RST_N WAKE CAL SCAN CH_IN[*]}]
set_input_transition 0.5 [get_ports {RST_N WAKE CAL SCAN CH_IN[*]}]
set_output_delay 200 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# process and wire spread beyond the corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
