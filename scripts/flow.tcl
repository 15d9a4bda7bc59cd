#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl    kpc_seq through ORFS, then sign-off figures
# ============================================================================

proc fail {reason} {
  puts stderr "flow: $reason"
  exit 1
}

proc note {text} {
  puts stderr "flow: $text"
}

proc read_text {path} {
  if {![file isfile $path]} {
    fail "missing [file tail $path] ($path)"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc write_text {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

proc is_number {value} {
  return [expr {[string is double -strict $value] && abs($value) < 1e20}]
}

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
set root      [file dirname [file dirname [file normalize [info script]]]]
set work      [file join $root build flow]
set source    [file join $work src]
set orfs_home [file join $work orfs]

if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
  set flow_home $env(FLOW_HOME)
} else {
  set flow_home /opt/orfs/flow
}
set env(FLOW_HOME) $flow_home
set platform_dir [file join $flow_home platforms ihp-sg13g2]

set openroad [file join $flow_home .. tools install OpenROAD bin openroad]
if {![file executable $openroad]} {
  set openroad [auto_execok openroad]
}
if {$openroad eq ""} {
  fail "openroad not found"
}

set design  kpc_seq
set results [file join $orfs_home results ihp-sg13g2 $design base]
set logs    [file join $orfs_home logs ihp-sg13g2 $design base]
set reports [file join $orfs_home reports ihp-sg13g2 $design base]

# ----------------------------------------------------------------------------
# Run-time copy
# ----------------------------------------------------------------------------
# The flow runs on a copy in build/flow, with the repository's layout kept so
# that config.mk finds the RTL at the same relative path.
file delete -force $work
file mkdir [file join $source flow $design] [file join $source rtl]
foreach path [glob -directory [file join $root flow $design] *] {
  file copy $path [file join $source flow $design]
}
file copy [file join $root rtl kpc_seq.sv] [file join $source rtl]
set config [file join $source flow $design config.mk]
set sdc    [file join $source flow $design constraint.sdc]

# ----------------------------------------------------------------------------
# ORFS
# ----------------------------------------------------------------------------
set make_log [file join $work make.log]
note "running ORFS (log in $make_log)"
set status [catch {
  exec make -C $work -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$orfs_home NUM_CORES=1 finish \
    >& $make_log
} message]
if {$status} {
  fail "ORFS make failed, see $make_log"
}

# ----------------------------------------------------------------------------
# Detailed-routing violations
# ----------------------------------------------------------------------------
set route_log [read_text [file join $logs 5_2_route.log]]
if {![string match "*Complete detail routing*" $route_log]} {
  fail "detailed routing did not complete (5_2_route.log)"
}
set counts [regexp -all -inline {Number of violations = ([0-9]+)} $route_log]
if {[llength $counts] == 0} {
  fail "no violation count in 5_2_route.log"
}
set route_drc_violations [lindex $counts end]

# ----------------------------------------------------------------------------
# Power from the final report
# ----------------------------------------------------------------------------
# The fast corner (1.32 V, -40 C) is taken. At 100 kHz its internal and
# switching power outweigh the slow corner's leakage at 125 C, so it is the
# larger total of the two.
set power_corner fast
set finish_report [read_text [file join $reports 6_finish.rpt]]
set seq_power_w ""
set in_corner 0
foreach line [split $finish_report \n] {
  if {[regexp {^Corner: (\S+)} $line -> corner]} {
    set in_corner [expr {$corner eq $power_corner}]
  } elseif {$in_corner && [regexp {^Total\s} $line]} {
    set seq_power_w [lindex $line 4]
    break
  }
}
if {![is_number $seq_power_w]} {
  fail "no total power for the $power_corner corner in 6_finish.rpt"
}
set seq_power_uw [format %.4f [expr {$seq_power_w * 1e6}]]

# ----------------------------------------------------------------------------
# Slack, one corner per session
# ----------------------------------------------------------------------------
set final_odb  [file join $results 6_final.odb]
set final_spef [file join $results 6_final.spef]
foreach path [list $final_odb $final_spef] {
  if {![file isfile $path]} {
    fail "missing [file tail $path] ($path)"
  }
}

set liberty(slow) [file join $platform_dir lib sg13g2_stdcell_slow_1p08V_125C.lib]
set liberty(fast) [file join $platform_dir lib sg13g2_stdcell_fast_1p32V_m40C.lib]

foreach corner {slow fast} {
  set sta_script [file join $work sta_$corner.tcl]
  set sta_log    [file join $work sta_$corner.log]
  write_text $sta_script [string map [list \
      @LIB@ $liberty($corner) @ODB@ $final_odb @SDC@ $sdc @SPEF@ $final_spef] {
read_liberty @LIB@
read_db @ODB@
read_sdc @SDC@
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
read_spef @SPEF@
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "figure setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "figure hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
}]
  set status [catch {
    exec $openroad -no_init -threads 1 -exit $sta_script >& $sta_log
  } message]
  if {$status} {
    fail "STA at the $corner corner failed, see $sta_log"
  }
  set sta_text [read_text $sta_log]
  foreach check {setup hold} {
    if {![regexp "figure $check (\\S+)" $sta_text -> value] || ![is_number $value]} {
      fail "no $check slack at the $corner corner in $sta_log"
    }
    set slack($check,$corner) [format %.4f $value]
  }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
note "seq_power_uw is the $power_corner corner's total from 6_finish.rpt"
puts "route_drc_violations = $route_drc_violations"
puts "setup_slack_slow_ns = $slack(setup,slow)"
puts "hold_slack_slow_ns = $slack(hold,slow)"
puts "setup_slack_fast_ns = $slack(setup,fast)"
puts "hold_slack_fast_ns = $slack(hold,fast)"
puts "seq_power_uw = $seq_power_uw"
