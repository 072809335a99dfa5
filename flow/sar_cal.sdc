# CLOCK
# 50 MHz calibration clock, arriving through 50 ohm with 200 ps edges
create_clock -name clk -period 20 [get_ports clk]
set_input_transition 0.2 [all_inputs]

# COMPARATOR DECISION
# The StrongARM evaluates while its clock is low, and its SR latch holds comp
# through the precharge phase, so comp changes only after a falling edge. It is
# resolved within 8 ns of that edge, and we add 0.5 ns for the two clock buffers
# ahead of the comparator. The search samples comp on the next rising edge.
set_input_delay -clock clk -clock_fall -max 8.5 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# DAC CODE AND DONE
# code and half drive the tail DAC's switch gates, and the comparator decides
# 30 ns after a code change at the earliest. We give the logic 5 ns of that and
# leave 25 ns for the DAC, the tank and the detector to settle. The DAC has no
# hold requirement. done is a pin and gets the same budget. The load is the
# 20 fF pin load plus up to 14 fF of switch gates.
set_output_delay -clock clk -max 15 [get_ports {code[*] half done}]
set_output_delay -clock clk -min 0 [get_ports {code[*] half done}]
set_load 0.035 [all_outputs]

# ENABLE
# en clears every register asynchronously, and its release is retimed by the
# two-flop synchroniser. Until sync[1] is high, each search register loads its
# own reset value, so a release close to an edge cannot change it. The release
# is bounded to one period, which takes every register out of reset before
# sync[1] can rise, and its hold and removal checks are cut.
set_max_delay 20 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
