# 1 MHz update clock, code and reset from the bench, en from READY, lines into the switch drivers

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set inputs [get_ports {rst_n en code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay -clock clk -max 500 $inputs
set_input_delay -clock clk -min 0 $inputs

set_load 0.02 [get_ports {lines[*]}]
set_output_delay -clock clk 0 [get_ports {lines[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
