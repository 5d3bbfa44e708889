# ------------------------------------------------------------------------------------------
# pt_head.sdc   clocks, derates and ports of one probe's head
# ------------------------------------------------------------------------------------------
current_design pt_head

# ---- Clocks ----
set clk_period  10.0
set ring_period 2.5

create_clock -name clk  -period $clk_period  [get_ports clk]
create_clock -name tclk -period $ring_period [get_ports tclk]
create_clock -name rclk -period $ring_period [get_ports rclk]

# The rings run free, unrelated to clk and to each other. Every crossing is untimed by design:
# the window and both reports pass two-flop synchronisers, the counts are read by clk only
# once both reports have fallen, and clear_n (a flop of pt_ctrl driving the ring domains'
# asynchronous clears) is released only while ring_en holds both rings stopped, so its
# recovery and removal against tclk and rclk are not checked either.
set_clock_groups -asynchronous -group {clk} -group {tclk} -group {rclk}

# ---- Derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports ----
set ctrl_inputs [get_ports {clear_n window range win_len}]
set host_inputs [get_ports {scan_en scan_in}]
set port_delay  [expr {0.2 * $clk_period}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  $port_delay -clock clk $ctrl_inputs
set_input_delay  $port_delay -clock clk $host_inputs
set_output_delay $port_delay -clock clk [get_ports {scan_out scan_next}]

# load leaves pt_ctrl from a falling-edge flop, so that heads whose clk is skewed either way
# take it on the same rising edge.
set_input_delay $port_delay -clock clk -clock_fall [get_ports load]

# scan_in of every head but the first comes from the previous head's lock-up latch, which
# opens on clk low, so it also changes just after the falling edge.
set_input_delay [expr {0.1 * $clk_period}] -clock clk -clock_fall -add_delay [get_ports scan_in]

# rst_n is asserted asynchronously and released through its own two-flop synchroniser, so
# its paths into that synchroniser are false. The synchroniser's output, which clears the
# rest of the clk domain, is timed for recovery and removal as usual.
set_input_delay $port_delay -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# done_out is one link of the heads' AND chain, which pt_ctrl reads through two flops and
# which rises only during a drain. done_in and done_out are clk-domain levels with no external
# delay, and the link, from done_in and from this head's flag, is bounded instead of timed
# against clk, with no hold check.
set_input_delay  0.0 -clock clk [get_ports done_in]
set_output_delay 0.0 -clock clk [get_ports done_out]
set_max_delay -ignore_clock_latency $port_delay -to [get_ports done_out]
set_false_path -hold -to [get_ports done_out]
