#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------------------
# run.tcl   pt_ctrl and pt_head through the stock flow, then their figures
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

# ---- Designs ----
# name, its ring clocks, the cores that its flow may use
set designs {
  pt_ctrl {}          1
  pt_head {tclk rclk} 2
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

# ---- Stock flow, both designs side by side ----
# Yosys's abc hangs with a long TMPDIR, so it is set short.
set env(TMPDIR)       /tmp
set env(PROJECT_ROOT) $root
set env(PROJECT_FLOW) $flow_dir

proc drain {design} {
  global pipe log_channel finished
  puts -nonewline $log_channel($design) [read $pipe($design)]
  if {![eof $pipe($design)]} {
    return
  }
  fconfigure $pipe($design) -blocking 1
  set failed [catch {close $pipe($design)}]
  close $log_channel($design)
  set finished($design) [list $failed [clock seconds]]
}

set start [clock seconds]
foreach {design rings cores} $designs {
  set work [file join $run_dir $design]
  file mkdir $work
  set log($design)         [file join $work flow.log]
  set log_channel($design) [open $log($design) w]
  if {[catch {open "|make -C $work -f $env(FLOW_HOME)/Makefile\
      DESIGN_CONFIG=$flow_dir/$design.mk WORK_HOME=$work NUM_CORES=$cores finish 2>@1" r}\
      pipe($design)]} {
    fail "$design: the stock flow did not start ($pipe($design))"
  }
  fconfigure $pipe($design) -blocking 0
  fileevent $pipe($design) readable [list drain $design]
}
foreach {design rings cores} $designs {
  while {![info exists finished($design)]} {
    vwait finished($design)
  }
}

set stopped {}
foreach {design rings cores} $designs {
  lassign $finished($design) failed end
  puts stderr "flow: $design ran [expr {$end - $start}] s (log $log($design))"
  if {$failed} {
    catch {puts stderr [exec tail -n 30 $log($design)]}
    lappend stopped $design
  }
}
if {$stopped ne ""} {
  fail "the stock flow stopped for [join $stopped {, }]"
}

# ---- Routing and antenna violations ----
# The router counts before the fill cells go in, so the final design is checked again and
# the larger count is kept.
proc drc_count {path} {
  return [regexp -all -line {^\s*violation type:} [read_text $path]]
}

proc route_violations {work design} {
  set reports [file join $work reports ihp-sg13g2 $design base]
  set router_drc [drc_count [file join $reports 5_route_drc.rpt]]
  set final_drc  [drc_count [file join $reports 6_final_drc.rpt]]
  set final_log [read_text [file join $work logs ihp-sg13g2 $design base 6_report.log]]
  if {![regexp {ANT-0002\]\s+Found\s+(\d+)\s+net violations} $final_log -> antenna_nets]} {
    fail "$design: no antenna check of the final design in 6_report.log"
  }
  return [expr {max($router_drc, $final_drc) + $antenna_nets}]
}

# ---- Slack at each corner ----
proc slack {work design} {
  set timing [read_text [file join $work reports ihp-sg13g2 $design base 6_final_timing.rpt]]
  set found {}
  foreach {-> kind corner value} \
      [regexp -all -inline -line {^(setup|hold)_slack\s+(\S+)\s+(\S+)$} $timing] {
    dict set found $kind $corner [number $value]
  }
  foreach kind {setup hold} {
    foreach corner {slow fast} {
      if {![dict exists $found $kind $corner]} {
        fail "$design: no $kind slack at $corner in 6_final_timing.rpt"
      }
    }
  }
  return $found
}

# ---- Ring clock period ----
proc ring_period {work design rings} {
  set clocks [read_text [file join $work reports ihp-sg13g2 $design base 6_final_clocks.rpt]]
  set longest {}
  foreach clock $rings {
    if {![regexp -line "^${clock}\\s+(\\S+)\\s" $clocks -> period]} {
      fail "$design: no clock $clock in 6_final_clocks.rpt"
    }
    set period [number $period]
    if {$longest eq "" || $period > $longest} {
      set longest $period
    }
  }
  return $longest
}

# ---- Derate ----
# OpenSTA reports no derate back, so it is read from the constraints that the timer writes
# out of the final design (write_sdc), the smallest of every early and late factor.
proc derate {work design} {
  set sdc [read_text [file join $work reports ihp-sg13g2 $design base 6_final_constraints.sdc]]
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
      fail "$design: derate neither early nor late: $line"
    }
  }
  if {$early eq "" || $late eq ""} {
    fail "$design: no early and late derate in 6_final_constraints.sdc"
  }
  return [tcl::mathfunc::min {*}$early {*}$late]
}

# ---- Cells and area ----
# Fill cells aside, from the final design's report (final_timing.tcl).
proc cells {work design} {
  set text [read_text [file join $work reports ihp-sg13g2 $design base 6_final_cells.rpt]]
  foreach name {cells area_um2 latches} {
    if {![regexp -line "^$name\\s+(\\S+)\$" $text -> value]} {
      fail "$design: no $name in 6_final_cells.rpt"
    }
    dict set found $name [number $value]
  }
  return $found
}

# ---- Figures ----
# Over the designs: violations summed, the smaller slack, the longest ring clock period of
# the designs that have ring clocks, the smaller derate.
set total_violations 0
set worst_setup  {}
set worst_hold   {}
set worst_ring   {}
set least_derate {}
set lines {}
foreach {design rings cores} $designs {
  set work [file join $run_dir $design]

  set violations [route_violations $work $design]
  set slacks     [slack $work $design]
  set own_derate [derate $work $design]
  set own_cells  [cells $work $design]
  set setup [tcl::mathfunc::min {*}[dict values [dict get $slacks setup]]]
  set hold  [tcl::mathfunc::min {*}[dict values [dict get $slacks hold]]]

  lappend lines "${design}_route_violations = $violations"
  lappend lines [format "%s_setup_slack_ns = %.4f" $design $setup]
  lappend lines [format "%s_hold_slack_ns = %.4f"  $design $hold]
  foreach kind {setup hold} {
    foreach corner {slow fast} {
      lappend lines [format "%s_%s_slack_%s_ns = %.4f" $design $kind $corner \
        [dict get $slacks $kind $corner]]
    }
  }
  if {$rings ne ""} {
    set period [ring_period $work $design $rings]
    lappend lines [format "%s_ring_clock_period_ns = %.4f" $design $period]
    if {$worst_ring eq "" || $period > $worst_ring} {
      set worst_ring $period
    }
  }
  lappend lines [format "%s_derate_pct = %.2f" $design $own_derate]
  lappend lines [format "%s_cells = %d"        $design [dict get $own_cells cells]]
  lappend lines [format "%s_area_um2 = %.1f"   $design [dict get $own_cells area_um2]]
  lappend lines [format "%s_latches = %d"      $design [dict get $own_cells latches]]

  incr total_violations $violations
  foreach {name value} [list worst_setup $setup worst_hold $hold least_derate $own_derate] {
    if {[set $name] eq "" || $value < [set $name]} {
      set $name $value
    }
  }
}
if {$worst_ring eq ""} {
  fail "no design with ring clocks"
}

puts "route_violations = $total_violations"
puts [format "setup_slack_ns = %.4f"       $worst_setup]
puts [format "hold_slack_ns = %.4f"        $worst_hold]
puts [format "ring_clock_period_ns = %.4f" $worst_ring]
puts [format "derate_pct = %.2f"           $least_derate]
puts [join $lines "\n"]
puts stderr "flow: [expr {[clock seconds] - $start}] s in all"
