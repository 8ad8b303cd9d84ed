# ----------------------------------------------------------------------------
# fanrail_trim.sdc   Flow constraints for the trim logic
# ----------------------------------------------------------------------------
current_design fanrail_trim

# clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs

set_input_delay  -clock clk -max 20.0 $inputs
set_input_delay  -clock clk -min  0.0 $inputs
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min  0.0 $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
