current_design seq

# CLOCK
create_clock -name clk -period 5000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# CODE, STIM and CHECK are asynchronous and meet synchronisers. cmp settles within
# a clock of the strobe. The switches drive level shifters. S5 and the monitor
# strobes leave falling-edge flip-flops, so their paths have half a clock, and S5
# must still settle 1 us before the rising edge that moves the steering, eq and
# Mf's bias.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock clk -max 1000 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 1000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]

# The monitor's comparators decide on their strobe's rising edge, which comes from
# a falling clock edge, so above and below are timed from that edge.
set monitor_inputs [get_ports {above* below*}]
set_input_delay -clock clk -clock_fall -max 1000 $monitor_inputs
set_input_delay -clock clk -clock_fall -min 0 $monitor_inputs
