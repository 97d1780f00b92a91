set period 30517.6
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS AND OUTPUTS
set_input_delay $io_delay -clock clk [get_ports {RST_N DROP_HI BIAS_OK ILIM DSEL[*]}]
set_output_delay $io_delay -clock clk [get_ports {CODE[*] LOAD_REQ DONE TSEL[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
