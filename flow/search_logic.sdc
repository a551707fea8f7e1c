# search logic constraints

# logic clock from the timing cell, 100 kHz
create_clock -name lclk -period 10000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks lclk]
set_clock_transition 0.5 [get_clocks lclk]

# pins and the comparator latch change far from the clock edge
set_input_delay 100 -clock lclk [get_ports {search trim_test decision}]
set_output_delay 100 -clock lclk [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]
set_false_path -from [get_ports rst_n]
