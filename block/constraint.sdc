current_design geral_block

set period 5.0
set io_delay 1.0

create_clock -name clk -period $period [get_ports clk]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
