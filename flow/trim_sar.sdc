# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set period [get_property [get_clocks clk] period]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Output budget, 20 % of the period
# The budget counts from the mean clock arrival at the registers once the tree is built, so the flow reads this
# file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside [expr {0.2 * $period}] [all_outputs]

# ASYNCHRONOUS INPUTS
# The tester answers in its own time, and start and the release of rst_n pass two flip-flops each, so no input
# is timed against clk. meas_above and meas_below are set no later than meas_valid and are read two clock
# edges after meas_valid reaches its first flip-flop. Holding every answer path, and start, within one period
# keeps them settled by then.
set_false_path -from [get_ports rst_n]
set_max_delay $period -from [get_ports {start meas_valid meas_above meas_below}]
