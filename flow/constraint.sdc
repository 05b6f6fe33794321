# Sequencer timing constraints

# System clock, 32.768 kHz
create_clock -name clk -period 30517.578 [get_ports clk]

# Comparator clock
# The raw comparator output clocks the crossing latch and has no rate of its
# own, so its period only gives the latch's clock a waveform.
create_clock -name cross -period 30517.578 [get_ports cross]

# Separate the clock domains
# -allow_paths keeps the paths between the groups timed, so that every crossing
# keeps a bound: a tight one below, or a whole cycle for any other.
set_clock_groups -asynchronous -allow_paths -group [get_clocks clk] -group [get_clocks cross]

# Port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Clock the asynchronous inputs at zero delay
# This only gives rst_n and mode a launching clock, so that no path from them is
# left unclocked. The exceptions below replace the clock relation.
set_input_delay 0 -clock clk [get_ports {rst_n mode}]

# Outputs
# The detectors' switches have no clock, so an output only has to settle within
# the cycle that sets it.
set_output_delay 0 -clock clk [get_ports {boost freeze valid}]

# Bound for every asynchronous path below
set bound 10

# Comparator to boost
# cross drops boost through gates alone. The bound keeps the clock latency,
# because the buffers of the cross tree lie on this path, and it also covers the
# crossing latch's own path to boost.
set_max_delay $bound -from [get_clocks cross] -to [get_ports boost]
set_false_path -hold -from [get_clocks cross] -to [get_ports boost]

# Crossing latch clear
# CAPTURE, BLANK and the synchronised reset clear the latch, and a comparator
# edge may come at any time against them, so only the delay to the latch is
# bounded.
set_max_delay $bound -ignore_clock_latency -to [get_pins seen_q*/RESET_B]
set_false_path -hold -to [get_pins seen_q*/RESET_B]

# First stages of the synchronisers
# The latch and mode change at any time, and a second flop follows each.
set_max_delay $bound -ignore_clock_latency -to [get_pins seen_meta_q*/D]
set_false_path -hold -to [get_pins seen_meta_q*/D]
set_max_delay $bound -ignore_clock_latency -from [get_ports mode] -to [get_pins mode_meta_q*/D]
set_false_path -hold -from [get_ports mode] -to [get_pins mode_meta_q*/D]

# Reset
# rst_n comes and goes at any time and reaches only the two flops of the reset
# synchroniser, which release the rest on a clock edge. Its recovery and
# removal against clk are replaced by a bound on its spread; the synchronised
# reset is timed as usual.
set_max_delay $bound -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
