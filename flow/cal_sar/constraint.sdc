current_design cal_sar

set period 50.0
set pad_inputs [get_ports {rst_n en cal_start gain_low}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# pads
set_input_delay -clock clk -max [expr {0.2 * $period}] $pad_inputs
set_input_delay -clock clk -min 0.0 $pad_inputs

# The comparator decides within 40 ns of cmp_clk rising, and cmp_clk leaves a register on the same
# edge, so cmp_out is late in the cycle that samples it.
set_input_delay -clock clk -max 42.0 [get_ports cmp_out]
set_input_delay -clock clk -min 1.0 [get_ports cmp_out]

# dac, replica switches, comparator clock and cal_done
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
