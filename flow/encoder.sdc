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
# The word register takes q on the rising edge that starts the next evaluation. Both delays are
# taken from clkd at the comparators and widened by the spine's 10 ps of skew against the
# encoder's pin. The encoder's own clock tree is timed as routed, so its insertion delay is not
# part of them.
# The latest arrival is the decision budget. The latch outputs part by 450 ps after clkd rises,
# and q then settles within 221 ps at the worst of tt, ss_cold and ff_hot (part_to_q_ps of
# comparator_decision, ss_cold), so 450 + 221 + 10 = 681 ps.
# The earliest change is the fastest decision, 198 ps after clkd rises for an input 0.61 V past
# the threshold (fast_ps of comparator_decision, ff_hot), so 198 - 10 = 188 ps.
# The transition covers q's 20 to 80% time, at most 86 ps (q_rise_ps, ss_cold).
set_input_delay -max 0.681 -clock clk [get_ports {therm[*]}]
set_input_delay -min 0.188 -clock clk [get_ports {therm[*]}]
set_input_transition 0.1 [get_ports {therm[*]}]

# RESET
# rst_n is released by the chip's reset synchroniser at no fixed phase of clk. It is bounded to
# one period without a hold check, because a register released one cycle late only delays the first code.
set_input_delay 0.2 -clock clk [get_ports rst_n]
set_input_transition 0.1 [get_ports rst_n]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CODE
# The receive slice takes the code on the next rising edge, like the encoder's own registers, a
# full period after launch. 0.2 ns covers that register's setup time at the slow corner and the
# skew between the two trees.
set_output_delay -max 0.2 -clock clk [get_ports {code[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*]}]
set_load 0.005 [get_ports {code[*]}] ;# 1.5 fF D pin and about 20 um of wire
