# Wake-up sequencer, signed off at 100 MHz
current_design wake_seq

set clock_period 10.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_input_transition 0.2 [all_inputs]

# PD is asynchronous and reaches only the synchroniser's set pins
set_input_delay 0 -clock clk [get_ports pd]
set_false_path -from [get_ports pd]

# RST, BOOST and READY drive the channel's switches, which no clock samples
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# 5 % on-chip variation, as in the flow's figures
set_timing_derate -late 1.05
set_timing_derate -early 0.95
