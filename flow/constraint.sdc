current_design window_counter

# CLOCK
# CLK is 250 kHz with a 50 % duty, and every register of the counter takes its falling edge.
create_clock -name clk -period 4000 -waveform {0 2000} [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rstn}]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q [get_ports d]
set_load 0.01 [all_outputs]

# DECISION INPUT
# D comes from the decision flip-flop (sg13g2_dfrbpq_1 on VDDD), which is clocked by the rising edge
# of CLK at the pin, ahead of this block's clock tree. Both delays therefore count from the port's
# edge and take no credit for the tree.
# Minimum: its clock-to-Q in sg13g2_stdcell_fast_1p32V_m40C.lib at the table's least slew and load
# (0.0186 ns, 1 fF) is 0.1058 ns rising and 0.1060 ns falling.
# Maximum: the loop's testbenches fail a run in which D changes later than 100 ns after a rising
# edge. The same clock-to-Q in sg13g2_stdcell_slow_1p08V_125C.lib is at most 2.01 ns (2.5 ns slew,
# 300 fF), well inside that bound.
set_input_delay -clock clk -min 0.10 [get_ports d]
set_input_delay -clock clk -max 100 [get_ports d]

# RESET
# RSTN is asynchronous and reaches only the clear pins of the two-stage reset synchroniser. The rest
# of the counter leaves reset through the synchroniser's second stage, one to two periods later.
# The clear is bounded to half a period, counted from the pin, so that the net is still sized and
# buffered. Its removal check is dropped because the release may fall anywhere in the cycle.
set_input_delay -clock clk 0 [get_ports rstn]
set_max_delay 2000 -ignore_clock_latency -from [get_ports rstn]
set_false_path -hold -from [get_ports rstn]

# RESULTS
# The results are taken by a register on the next falling edge of CLK. Half a period is left for
# the wire to it and its setup, and its clock is taken as arriving with CLK at this pin.
set_output_delay -clock clk -clock_fall -max 2000 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 [all_outputs]
