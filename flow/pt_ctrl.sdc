# ------------------------------------------------------------------------------------------
# pt_ctrl.sdc   clocks, derates and ports of the conversion control
# ------------------------------------------------------------------------------------------
current_design pt_ctrl

# ---- Clocks ----
set clk_period  10.0
set ring_period 2.5

create_clock -name clk  -period $clk_period  [get_ports clk]
create_clock -name tclk -period $ring_period [get_ports tclk]
create_clock -name rclk -period $ring_period [get_ports rclk]

# The rings run free, unrelated to clk and to each other. Every crossing is untimed by design:
# the window and both reports pass two-flop synchronisers, the counts are read by clk only
# once both reports have fallen, and the ring domains' clear (a clk-domain flop driving their
# asynchronous clears) is released only while ring_en holds both rings stopped, so its
# recovery and removal against tclk and rclk are not checked either.
set_clock_groups -asynchronous -group {clk} -group {tclk} -group {rclk}

# ---- Derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports ----
set clk_inputs  [get_ports {start range_hi win_long scan_en scan_in}]
set clk_outputs [get_ports {ring_en range busy scan_out}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  [expr {0.2 * $clk_period}] -clock clk $clk_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk $clk_outputs

# rst_n is asserted asynchronously and released through its own two-flop synchroniser, so
# its paths into that synchroniser are false. The synchroniser's output, which clears the
# rest of the clk domain, is timed for recovery and removal as usual.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]
