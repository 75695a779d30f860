# annbuf_trim constraints, times in ns and loads in pF

current_design annbuf_trim

# Clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# cmp comes from the slicer's output inverter, and clk, rst_n and start from the processor's logic. The outputs
# drive switch gates in the analog blocks and the DAC.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports {rst_n start cmp}]
set_load 0.02 [all_outputs]

# Reset
# rst_n is asserted at any time but must be released on a clk edge by the reset logic that owns clk, because the
# block has no reset synchroniser of its own. The release is therefore timed (recovery and removal).
set_input_delay -clock clk -max 20 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# Asynchronous inputs
# start and cmp only reach the first flop of their two-flop synchronisers. The input delay is there only so that
# check_setup counts them as constrained. The bound then replaces the clock's setup check, to keep their wires
# short, and hold is not checked.
set_input_delay -clock clk 0 [get_ports {start cmp}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {start cmp}]
set_false_path -hold -from [get_ports {start cmp}]

# Outputs
# trim, open, code and done drive analog blocks that respond to levels, not to clk. The budget asks each of them
# to settle within 20 ns of the clock edge, a fifth of the period, so that they change together early in each
# phase of the search.
set_output_delay -clock clk -max 80 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
