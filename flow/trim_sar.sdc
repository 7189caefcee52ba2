# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set period [get_property [get_clocks clk] period]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# TESTER PORTS
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Tester budget, 20 % of the period
# The budgets count from the mean clock arrival at the registers once the tree is built, so the flow reads this
# file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside [expr {0.2 * $period}] $inputs
set_output_delay {*}$outside [expr {0.2 * $period}] [all_outputs]
