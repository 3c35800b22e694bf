# Calibration logic constraints

current_design calibration

# Clock
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set data_inputs [get_ports {rst_n d1[*] d2[*] d3[*]}]
set_input_transition 0.2 [get_ports clk]
set_input_transition 1.0 $data_inputs
set_load 0.02 [get_ports dither]
set_load 0.01 [get_ports {code[*] over_range gain[*] gain_valid}]
set_max_fanout 8 [current_design]

# Comparator outputs
# The stage-1 and flash latches decide at their strobe, 11 to 23 ns after phi2 rises, which
# follows the falling clk edge. 10 to 40 ns after that edge covers the non-overlap gap, the
# decision and the wiring. d1 and d3 are captured on the next rising edge.
set_input_delay -clock clk -clock_fall -max 40 [get_ports {d1[*] d3[*]}]
set_input_delay -clock clk -clock_fall -min 10 [get_ports {d1[*] d3[*]}]

# Stage 2 strobes in the same way after phi1 rises with clk, and d2 is captured on the
# falling edge.
set_input_delay -clock clk -max 40 [get_ports {d2[*]}]
set_input_delay -clock clk -min 10 [get_ports {d2[*]}]

# Reset
# rst_n must be released from a reset synchroniser on a rising clk edge. It is timed as a
# register output of the same clock, so recovery and removal are checked at every register.
set_input_delay -clock clk -max 5 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# Dither bit
# The r latch in the DAC switches is transparent while phi1 is high and closes as phi1 falls,
# within a few ns of the falling clk edge. The bit is required 20 ns ahead of that edge, which
# leaves room for the wire across the converter and the latch's setup, and must hold 2 ns past it.
set_output_delay -clock clk -clock_fall -max 20 [get_ports dither]
set_output_delay -clock clk -clock_fall -min -2 [get_ports dither]

# Corrected code and gain
# These go to the chip's own logic on the rising edge. 20 ns covers its wiring and input
# logic, and the hold budget of 0.5 ns covers the clock skew between the two blocks.
set_output_delay -clock clk -max 20 [get_ports {code[*] over_range gain[*] gain_valid}]
set_output_delay -clock clk -min -0.5 [get_ports {code[*] over_range gain[*] gain_valid}]
