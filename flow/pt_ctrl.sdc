# ------------------------------------------------------------------------------------------
# pt_ctrl.sdc   clock, derates and ports of the conversion sequence
# ------------------------------------------------------------------------------------------
current_design pt_ctrl

# ---- Clock ----
set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]

# ---- Derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports ----
set clk_inputs  [get_ports {start range_hi win_long bias_on}]
set clk_outputs [get_ports {ring_en bias_en range win_len busy clear_n window load}]
set port_delay  [expr {0.2 * $clk_period}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  $port_delay -clock clk $clk_inputs
set_output_delay $port_delay -clock clk $clk_outputs

# rst_n is asserted asynchronously and released through its own two-flop synchroniser, so
# its paths into that synchroniser are false. The synchroniser's output, which clears the
# rest of the clk domain, is timed for recovery and removal as usual.
set_input_delay $port_delay -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# done is the heads' AND chain, which runs across the die between skewed clocks and rises
# only during a drain, and it passes two flops here. It is a clk-domain level with no external
# delay of its own, and its path to the first flop is bounded instead of timed against clk,
# with no hold check.
set_input_delay 0.0 -clock clk [get_ports done]
set_max_delay -ignore_clock_latency $port_delay -from [get_ports done]
set_false_path -hold -from [get_ports done]
