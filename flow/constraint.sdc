# danpi decimator constraints

# Clock at 20 MHz
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers, and loads of 5 fF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# The reset comes from off-chip, asynchronous to clk. Its release is
# synchronised before the sequencer leaves reset, so removal is not checked.
# The input delay keeps a recovery bound on the spread of the release.
set_input_delay -clock clk 10 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The length pin is quasi-static and passes a two-stage synchroniser, so it
# is held only to the same bound as the reset.
set_input_delay -clock clk 10 [get_ports length]
set_false_path -hold -from [get_ports length]

# The comparator changes d 2 to 11.6 ns after the rising edge: the drawn
# clock generator raises ph1 up to 4.03 ns after clk at slow and 85 C, and the
# slow decision takes up to 7.5 ns. d is sampled on the falling edge.
set_input_delay -clock clk -max 11.6 [get_ports d]
set_input_delay -clock clk -min 2 [get_ports d]

# The clock generator latches rst_int and first while ph1 is high. Allow
# 1 ns of setup before clk falls, and hold until ph1 has fallen, which is
# up to 3.5 ns after clk.
set_output_delay -clock clk -clock_fall -max 1 [get_ports {rst_int first}]
set_output_delay -clock clk -clock_fall -min -3.5 [get_ports {rst_int first}]

# The microcontroller samples code and valid on the next rising edge. A
# fifth of the period is left for its wiring and setup, and 0.5 ns for its
# hold and clock skew.
set_output_delay -clock clk -max 10 [get_ports {code[*] valid}]
set_output_delay -clock clk -min -0.5 [get_ports {code[*] valid}]
