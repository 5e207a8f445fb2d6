# Filkor calibration logic constraints
create_clock -name clk -period 50 [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# PUMP_ON changes a latch delay after the falling CLK edge, ABOVE 10 to 25 ns after the rising edge
set_input_delay -clock clk -max 30 [get_ports PUMP_ON]
set_input_delay -clock clk -min 25 [get_ports PUMP_ON]
set_input_delay -clock clk -max 27 [get_ports ABOVE]
set_input_delay -clock clk -min 10 [get_ports ABOVE]

# host side, launched by the same clock
set_input_delay -clock clk -max 10 [get_ports {EN RST_N}]
set_input_delay -clock clk -min 0 [get_ports {EN RST_N}]

# CODE and CAL_LOAD drive the pump's bank and the sink, DONE and CAL_OK the host
set_output_delay -clock clk -max 10 [get_ports {CODE[*] CAL_LOAD DONE CAL_OK}]
set_output_delay -clock clk -min 0 [get_ports {CODE[*] CAL_LOAD DONE CAL_OK}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
