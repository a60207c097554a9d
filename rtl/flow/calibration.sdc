current_design calibration

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -max 4.0 -clock clk [get_ports mask*]
set_input_delay -min 0.0 -clock clk [get_ports mask*]
set_output_delay -max 4.0 -clock clk [get_ports {code* charge hold* busy done saturated}]
set_output_delay -min 0.0 -clock clk [get_ports {code* charge hold* busy done saturated}]

# comp gets half a period outside, because the comparator decides after the strobe and its answer still crosses level_down
set_input_delay -max 10.0 -clock clk [get_ports comp]
set_input_delay -min 0.0 -clock clk [get_ports comp]

# comp_clk_n carries the gated clock to the comparator and gets no output delay

# rst_n is asynchronous and only clears the synchroniser, whose release is timed from clk
set_false_path -from [get_ports rst_n]

