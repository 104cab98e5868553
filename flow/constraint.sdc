set clk_period 500

create_clock -name clk -period $clk_period [get_ports clk]

# the clk high time spans 249 to 251 ns, which the half-period paths lose at the falling edge
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Every register that reads an input is clocked on the falling edge, and every budget
# counts from the rising edge. cmp comes from the StrongARM latch that decides at the
# rising edge, through the SR latch and level_down, half a period before it is sampled.
set inputs [get_ports {cmp mode rst_n}]
set_input_delay -clock clk -max 100 $inputs
set_input_delay -clock clk -min 0 $inputs

# pre, run and fast go through level_up to phase_gen ahead of the next pulse, and the
# results are read at the rising edge while valid is high
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
