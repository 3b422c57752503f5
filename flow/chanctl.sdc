current_design chanctl

set period 30517.578
create_clock -name clk -period $period [get_ports clk]

# PORT BUDGETS
# range, trim_hi, trim_lo and rst_n are driven by the host's registers on the same
# 32.768 kHz clock, and the outputs go to the feedback core's switches and DAC gates.
# A fifth of the period is left outside the block on either side. The minimum input
# delay is 0, so input hold is checked against the whole of the clock tree's delay.
set inputs [list [get_ports range] [get_ports trim_hi*] [get_ports trim_lo*] [get_ports rst_n]]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
