# Encoder constraints, 50 MHz on clk

current_design clare_encoder

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
# The inputs come from the level shifters and the chip's controller, and code and tdo
# go to registers outside, so each side gets a fifth of the period.
set io_delay [expr {0.2 * $clk_period}]
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.005 [all_outputs]

set_max_fanout 8 [current_design]
