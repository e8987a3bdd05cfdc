# One small buffer between the CLK pin and the synchroniser and clock gate
# CLK's edges come from outside the block and can be slow (2 ns in the benches). Every cell on
# them draws crowbar current at each edge, so one buf_1 takes that alone and hands the three sinks
# a sharp edge. The placer's buffer removal must leave it in place.
set buffer [insert_buffer -net clk -buffer_cell sg13g2_buf_1 -buffer_name clk_buffer -net_name clk_buffered]
set_dont_touch $buffer
