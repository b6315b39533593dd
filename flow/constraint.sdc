# lna_ctrl, 32 MHz reference clock

set period 31.25

# Clock
# OpenSTA carries clk through clock_gate (and2_1) to gclk and the registers, so
# no clock is created on the gate itself.
create_clock -name clk -period $period [get_ports clk]

# Inputs
# pd and hg can change at any time. Their zero input delay only gives them a
# clock, and the exceptions below decide how each one is timed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_input_delay 0 -clock clk [get_ports {pd hg}]

# pd is asynchronous. It resets every register and closes clock_gate. At its
# release, release_sync and restart_sync take the metastability, and every
# other register either is hg_sync's first stage or loads its reset value at
# the first edges, so recovery and removal need no bound. en, en_b and byp
# follow pd through gates alone.
set_false_path -from [get_ports pd]

# hg is asynchronous and enters the two-flop synchroniser hg_sync. Its route to
# the first stage is held to one period, without a hold check. Through
# mode_moved, hg also sets byp_q and clears the count and restart_sync at
# once. A release that hg itself makes is taken by restart_sync, as at a pd
# fall, so those paths get no recovery or removal bound. The release that
# mode_held makes after a gated edge stays timed. mode and mode_b follow hg
# through one gate each.
set_max_delay $period -ignore_clock_latency -from [get_ports hg] -to [all_registers -data_pins]
set_false_path -hold -from [get_ports hg]
set_false_path -from [get_ports hg] -to [all_registers -async_pins]

# Fanout
# The Liberty gives no fanout limit, so the flow's fanout count needs one here.
set_max_fanout 10 [current_design]

# Outputs
# Every output drives analog gates and has no clock to meet, so the outputs
# get loads but no output delays. en_b carries the buffer's header and the
# clamps, en the reference switch (40 x 0.5 um), and the others one or two
# 10 um switches.
set_load 1.0 [get_ports en_b]
set_load 0.2 [get_ports en]
set_load 0.05 [get_ports {byp mode mode_b}]
