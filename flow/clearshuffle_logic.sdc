# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# The bench drives the pins, the comparator's output buffer drives COMP_P, and every
# output goes to one or two sg13g2_inv_1 or a buffer in the analog core.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n en mode dem_en}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports comp_p]
set_load 0.01 [all_outputs]

# COMPARATOR CLOCK AND DECISION
# The gated comparator clock leaves as a clock of its own, the inverse of CLK. Its port
# has no output delay, because its latency counts against COMP_P instead. The latch
# decides within 100 ns of the rise, which leaves COMP_P 25 ns before the next rising edge.
create_generated_clock -name comp_clk -source [get_ports clk] -divide_by 1 -invert [get_ports comp_clk]
set_input_delay -clock comp_clk -max 100 [get_ports comp_p]
set_input_delay -clock comp_clk -min 0 [get_ports comp_p]

# ASYNCHRONOUS PINS
# EN, MODE and DEM_EN pass two-flop synchronisers, and RST_N only clears the reset
# synchroniser. Their paths are bounded instead of timed against CLK, and have no hold check.
set asynchronous_inputs [get_ports {rst_n en mode dem_en}]
set_input_delay -clock clk 0 $asynchronous_inputs
set_max_delay 10 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# ANALOG CORE CONTROLS
# Every output must settle within 20 ns of the rising edge, which leaves the CDAC more
# than 100 ns before the comparator clock rises.
set controls [get_ports {track_b unit_p_b[*] unit_n_b[*] lsb_p_b[*] lsb_n_b[*] code[*] done pointer[*]}]
set_output_delay -clock clk -max 230 $controls
set_output_delay -clock clk -min 0 $controls
