# sar_ctrl timing

# Clock at 1 MHz
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Reset and start from the bench
# Both are synchronised inside. The benches release reset a quarter period
# after a falling edge, so they may change from that edge to 250 ns after it.
set_input_delay -clock clk -clock_fall -max 250 [get_ports {rst_n start}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {rst_n start}]

# Comparator decision
# The comparator is strobed while clk is low, and above is taken to settle
# within 50 ns of the falling edge. It then holds until the next strobe and is
# sampled at the next rising edge.
set_input_delay -clock clk -clock_fall -max 50 [get_ports above]
set_input_delay -clock clk -clock_fall -min 0 [get_ports above]

# Input edges
# The benches' 5 ns clock ramps exceed the kit's 1.5 ns pin limit at
# clock_buffer, so the inputs are timed with 1 ns edges, as a kit buffer in
# the user's design would drive them.
set_input_transition 1.0 [all_inputs]

# Switch drivers
# Every switch must be set within 50 ns of the edge that moves it, which
# leaves the array 450 ns to settle before the strobe at the falling edge.
set switches [get_ports {trk trk_b ref_b[*] gnd[*] tp_on tp_on_b cmp_clk}]
set_output_delay -clock clk -clock_fall -max 450 $switches
set_output_delay -clock clk -clock_fall -min 0 $switches

# Switch gates, at 1.8 fF per um of width (3.4 fF at L = 0.35 um), and wires
set_load 0.045 [get_ports {ref_b[7]}]
set_load 0.025 [get_ports {ref_b[6]}]
set_load 0.015 [get_ports {ref_b[5]}]
set_load 0.010 [get_ports {ref_b[4] ref_b[3] ref_b[2] ref_b[1] ref_b[0] gnd[7]}]
set_load 0.007 [get_ports {gnd[8] gnd[6] gnd[5] gnd[4] gnd[3] gnd[2] gnd[1] gnd[0]}]
set_load 0.040 [get_ports trk]
set_load 0.055 [get_ports trk_b]
set_load 0.025 [get_ports {tp_on tp_on_b cmp_clk}]

# Code and done to the user's register on the rising edge
set_output_delay -clock clk -max 2 [get_ports {data[*] done}]
set_output_delay -clock clk -min 0 [get_ports {data[*] done}]
set_load 0.005 [get_ports {data[*] done}]

# Sign-off derate of 5% on cell and net delays
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
