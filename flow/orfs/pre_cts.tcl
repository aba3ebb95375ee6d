# Clock nets left as drawn in the RTL

# Skip the nets of clock_buffer and data_clock_gate
# Both drivers are dont_touch, and a tree under clock_buffer would also move
# the registers' edges against cmp_clk.
set_cts_config -skip_nets {clk_buf data_clk}

# Propagate the clock for the repair after CTS
# With no tree to build, the clock network is complete already, and ideal
# clocks would hide the clock gate's delay and add hold buffers that the
# routed design does not need.
set_propagated_clock [all_clocks]
