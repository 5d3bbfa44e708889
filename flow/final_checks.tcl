# ------------------------------------------------------------------------------------------
# final_checks.tcl   routing rules and antennas of the final design
# ------------------------------------------------------------------------------------------
# Sourced by the flow's final report (PRE_FINAL_REPORT_TCL) on the design with its fill cells.
# It runs before extraction: after extraction the router's checker reports thousands of
# shorts and minimum-area faults on a design that it finds clean before.

drt::check_drc -output_file $::env(REPORTS_DIR)/6_final_drc.rpt
check_antennas -report_file $::env(REPORTS_DIR)/6_final_antennas.log
