current_design yerzo_sequencer

# CLOCK
# 500 kHz, the fast range's clock
set clk_period 2000.0
create_clock -name clk -period $clk_period [get_ports CLK]

# PORTS
# Every input and output gets a fifth of the period outside the block.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
# Every delay, data and clock alike, is stretched by 5% on late paths and shrunk by 5% on early ones.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
