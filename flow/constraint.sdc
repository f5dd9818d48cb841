current_design encoder

set clock_period 4.0
set io_delay 0.8

create_clock -name clkd -period $clock_period [get_ports CLKD]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]  ;# pF

set_input_delay $io_delay -clock clkd [all_inputs -no_clocks]
set_output_delay $io_delay -clock clkd [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
