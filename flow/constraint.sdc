# Conversion controller, clocked on both edges of the 16 MHz clock
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
# Every port but the clock takes a fifth of the period outside, against the rising edge. Paths
# into and out of the falling-edge registers are left half a period for that.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set io_delay [expr {0.2 * $clk_period}]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max $io_delay -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
