current_design sinc3

set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]

# bit and reset come from logic on the modulator clock
set inputs [get_ports {din rstn}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
