current_design arostat_ctrl

# 100 kHz clock with the benches' 5 ns edges
set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 5.0 [get_clocks clk]
set_input_transition 5.0 [get_ports clk]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [get_ports {rst_n en cmp vdd_ok ovr ovr_code[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.02 [all_outputs]

# inputs
# cmp settles within the strobe's level shift (200 ns) and the comparator's
# decision (1 us) after the edge that raises strobe, and is sampled one clock
# later; 2 us covers both. The straps are stable long before they are read and
# are timed as ordinary inputs.
set_input_delay -clock clk -max 2000 $data_inputs
set_input_delay -clock clk -min 0 $data_inputs

# outputs: level shifters, 200 ns, then analog switches
set_output_delay -clock clk -max 2000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# asynchronous inputs
# en and vdd_ok enter through two-flop synchronisers. Reset release needs no
# timing: the synchronisers hold the state machine safe for two more edges
# and no other register changes meanwhile.
set_false_path -from [get_ports {en vdd_ok rst_n}]
