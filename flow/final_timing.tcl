# ------------------------------------------------------------------------------------------
# final_timing.tcl   slack, clocks and constraints of the final design
# ------------------------------------------------------------------------------------------
# Sourced by the flow's final report (POST_FINAL_REPORT_TCL) with the extracted parasitics
# and both corners loaded.

# ---- Slack at each corner ----
set report [open $::env(REPORTS_DIR)/6_final_timing.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "setup_slack %-5s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold_slack  %-5s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report

# ---- Clocks and constraints as the timer holds them ----
report_clock_properties > $::env(REPORTS_DIR)/6_final_clocks.rpt
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_final_constraints.sdc
