current_design dincap_ctrl

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Requests are asynchronous and land on synchronisers, so a nominal budget is enough
set inputs [all_inputs -no_clocks]
set_input_delay 2.0 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# Derate of 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
