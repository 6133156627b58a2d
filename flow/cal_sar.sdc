# cal_sar timing, 10 MHz calibration clock
current_design cal_sar

set clk_period 100
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_input_delay -clock clk -max [expr {$clk_period * $io_fraction}] [get_ports {cmp rst}]
set_input_delay -clock clk -min 0 [get_ports {cmp rst}]
set_output_delay -clock clk -max [expr {$clk_period * $io_fraction}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# RST is asserted asynchronously and released through the two-stage synchroniser, so its
# recovery check stays as a bound and its removal check does not apply.
set_false_path -hold -from [get_ports rst]
