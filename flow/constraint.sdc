# TM_CLK at 10 MHz, with the bench's pins budgeted against the mean clock arrival
source /opt/signoff/sdc.tcl

set clk_period 100
create_clock -name TM_CLK -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks TM_CLK]
set_clock_uncertainty -hold 0.05 [get_clocks TM_CLK]
set_clock_transition 0.5 [get_clocks TM_CLK]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on every cell and net, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports: 30 ns outside the block each way, at least 0 ns for hold
set inputs [get_ports {rst_n sdi load fire}]
set outside [at_mean_arrival TM_CLK]
set_input_delay {*}$outside -max 30 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 30 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
