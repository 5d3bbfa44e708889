# ------------------------------------------------------------------------------------------
# final_timing.tcl   slack, clocks, constraints and cells of the final design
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

# ---- Cells, area and latches, fill cells aside ----
set block    [ord::get_db_block]
set per_um   [[ord::get_db_tech] getDbUnitsPerMicron]
set cells    0
set area     0.0
set latches  {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $per_um / $per_um}]
  if {[regexp {^sg13g2_dl[hl]r?q?_[0-9]+$} [$master getName]]} {
    lappend latches "[$master getName] [$inst getName]"
  }
}

set report [open $::env(REPORTS_DIR)/6_final_cells.rpt w]
puts $report "cells    $cells"
puts $report [format "area_um2 %.1f" $area]
puts $report "latches  [llength $latches]"
foreach latch $latches {
  puts $report "latch    $latch"
}
close $report
