#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------------------
# run.tcl   pt_ctrl through the stock flow, then its figures
# ------------------------------------------------------------------------------------------

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} {
    fail "missing report $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc number {text} {
  if {![string is double -strict $text] || abs($text) >= 1e20} {
    fail "unparsed value '$text'"
  }
  return $text
}

# ---- Folders ----
set flow_dir [file dirname [file normalize [info script]]]
set root     [file dirname $flow_dir]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set run_dir [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
  set run_dir [file join $root build flow]
}
if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
  fail "no stock flow in \$FLOW_HOME"
}
file delete -force $run_dir
file mkdir $run_dir

# ---- Stock flow ----
# Yosys's abc hangs with a long TMPDIR, so it is set short.
set env(TMPDIR)       /tmp
set env(PROJECT_ROOT) $root
set env(PROJECT_FLOW) $flow_dir

set log   [file join $run_dir flow.log]
set start [clock seconds]
set failed [catch {
  exec make -C $run_dir -f $env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$run_dir NUM_CORES=3 finish \
    >& $log
}]
set seconds [expr {[clock seconds] - $start}]
puts stderr "flow: stock flow ran $seconds s in $run_dir (log $log)"
if {$failed} {
  catch {puts stderr [exec tail -n 30 $log]}
  fail "the stock flow stopped"
}

set reports [file join $run_dir reports ihp-sg13g2 pt_ctrl base]

# ---- Routing and antenna violations ----
# The router counts before the fill cells go in, so the final design is checked again and
# the larger count is kept.
proc drc_count {path} {
  return [regexp -all -line {^\s*violation type:} [read_text $path]]
}
set router_drc [drc_count [file join $reports 5_route_drc.rpt]]
set final_drc  [drc_count [file join $reports 6_final_drc.rpt]]

set final_log [read_text [file join $run_dir logs ihp-sg13g2 pt_ctrl base 6_report.log]]
if {![regexp {ANT-0002\]\s+Found\s+(\d+)\s+net violations} $final_log -> antenna_nets]} {
  fail "no antenna check of the final design in 6_report.log"
}
set route_violations [expr {max($router_drc, $final_drc) + $antenna_nets}]

# ---- Slack over both corners ----
set timing [read_text [file join $reports 6_final_timing.rpt]]
set corners_seen {}
foreach kind {setup hold} {
  set worst {}
  foreach {-> corner value} [regexp -all -inline -line "^${kind}_slack\\s+(\\S+)\\s+(\\S+)\$" $timing] {
    set value [number $value]
    lappend corners_seen $kind/$corner
    if {$worst eq "" || $value < $worst} {
      set worst $value
    }
  }
  set slack($kind) $worst
}
foreach need {setup/slow setup/fast hold/slow hold/fast} {
  if {$need ni $corners_seen} {
    fail "no $need slack in 6_final_timing.rpt"
  }
}

# ---- Ring clock period ----
set clocks [read_text [file join $reports 6_final_clocks.rpt]]
set ring_period {}
foreach clock {tclk rclk} {
  if {![regexp -line "^${clock}\\s+(\\S+)\\s" $clocks -> period]} {
    fail "no clock $clock in 6_final_clocks.rpt"
  }
  set period [number $period]
  if {$ring_period eq "" || $period > $ring_period} {
    set ring_period $period
  }
}

# ---- Derate ----
# OpenSTA reports no derate back, so it is read from the constraints that the timer writes
# out of the final design (write_sdc), the smallest of every early and late factor.
set sdc [read_text [file join $reports 6_final_constraints.sdc]]
set early {}
set late  {}
foreach line [split $sdc "\n"] {
  if {![regexp {^\s*set_timing_derate\s} $line]} {
    continue
  }
  set factor [number [lindex $line end]]
  if {[lsearch -exact $line -early] >= 0} {
    lappend early [expr {100.0 * (1.0 - $factor)}]
  } elseif {[lsearch -exact $line -late] >= 0} {
    lappend late [expr {100.0 * ($factor - 1.0)}]
  } else {
    fail "derate neither early nor late: $line"
  }
}
if {$early eq "" || $late eq ""} {
  fail "no early and late derate in 6_final_constraints.sdc"
}
set derate [tcl::mathfunc::min {*}$early {*}$late]

# ---- Figures ----
puts "route_violations = $route_violations"
puts [format "setup_slack_ns = %.4f"       $slack(setup)]
puts [format "hold_slack_ns = %.4f"        $slack(hold)]
puts [format "ring_clock_period_ns = %.4f" $ring_period]
puts [format "derate_pct = %.2f"           $derate]
