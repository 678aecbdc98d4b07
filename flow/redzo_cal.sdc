# CLOCK
create_clock -name clk -period 976.5625 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# INPUTS
# dout moves 20 ns after the rising edge and holds until the next one; the budget
# keeps half a period for the comparator's slowest decision.
set_input_delay -clock clk -min 20 [get_ports dout]
set_input_delay -clock clk -max 488.28125 [get_ports dout]

# Control inputs come from registers on clk beside the block.
set control_inputs [get_ports {rst_n start range_sel}]
set_input_delay -clock clk -min 2 $control_inputs
set_input_delay -clock clk -max 488.28125 $control_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

# OUTPUTS
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max 100 [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
# The sky130hd platform has no derate file, so the 5% derate is carried here.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
