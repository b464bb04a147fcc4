current_design encoder

# CLOCK
create_clock -name clk -period 1.0 [get_ports clk]
set_clock_uncertainty -setup 0.02 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]
set_input_transition 0.05 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# THERMOMETER
# The comparators decide after the rising edge and the word must be settled 350 ps later. The
# register takes it on the falling edge, so the word has 150 ps less the register's setup time.
set_input_delay 0.35 -clock clk [get_ports {therm[*]}]
set_input_transition 0.1 [get_ports {therm[*]}]

# RESET
# rst_n is released by the chip's reset synchroniser at no fixed phase of clk. It is bounded to
# one period without a hold check, because a register released one cycle late only delays the first code.
set_input_delay 0.2 -clock clk [get_ports rst_n]
set_input_transition 0.1 [get_ports rst_n]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CODE
# The receive slice takes the code on the next falling edge, like the encoder's own registers, a
# full period after launch. 0.2 ns covers that register's setup time at the slow corner and the
# skew between the two trees.
set_output_delay -max 0.2 -clock clk -clock_fall [get_ports {code[*]}]
set_output_delay -min 0.0 -clock clk -clock_fall [get_ports {code[*]}]
set_load 0.005 [get_ports {code[*]}] ;# 1.5 fF D pin and about 20 um of wire
