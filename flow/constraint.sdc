current_design hebquill_dsp

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# INPUTS
# The retimer's latches move y1 and y2 5.5 to 10 ns after the clock pin's edge, and we allow 1 ns
# for their own clock-to-output delay at ss_cold. test and rst_n get the same window.
set data_inputs [get_ports {y1 y2[*] test rst_n}]
set_input_delay -clock clk -max 11.0 $data_inputs
set_input_delay -clock clk -min 5.5 $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs

# OUTPUTS
# The receiving registers take dout and the raw streams on the next rising edge, with 10 ns set
# aside for routing to them and their setup, and no hold time of their own.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
