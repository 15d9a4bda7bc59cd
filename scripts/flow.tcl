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

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)] || $env($name) eq ""} {
    fail "$name is not set"
  }
  if {![file isdirectory $env($name)]} {
    fail "$name ($env($name)) is not a folder"
  }
}
set flow_home    $env(FLOW_HOME)
set platform_dir [file join $flow_home platforms ihp-sg13g2]
set kit_tech     [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
set drc_deck     [file join $kit_tech klayout tech drc run_drc.py]
set rcx_folder   [file join $kit_tech librelane openrcx]

set reference_rules [file join $rcx_folder IHP_rcx_patterns.rules]
foreach rc {nom min max} {
  set kit_rules($rc) [file join $rcx_folder ihp-sg13g2.$rc.magic.rules]
}
foreach path [list $platform_dir $drc_deck $reference_rules \
    $kit_rules(nom) $kit_rules(min) $kit_rules(max)] {
  if {![file exists $path]} {
    fail "missing [file tail $path] ($path)"
  }
}

set openroad [file join $flow_home .. tools install OpenROAD bin openroad]
if {![file executable $openroad]} {
  set openroad [auto_execok openroad]
}
if {$openroad eq ""} {
  fail "openroad not found"
}
set python [auto_execok python3]
if {$python eq ""} {
  fail "python3 not found"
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
# Extraction rules of the slow and fast corners
# ----------------------------------------------------------------------------
# The platform's rules (IHP_rcx_patterns.rules) are nominal only. The kit also
# has nominal, minimum and maximum rules from its Magic extraction, with the
# same tables. Every coupling, fringe and resistance entry of the platform's
# rules is scaled by the kit's corner-to-nominal ratio of the same entry, which
# moves wire capacitance by about 13 %. Via resistance comes from the
# technology LEF and stays nominal, because neither set holds it.

proc rule_tables {path} {
  set tables {}
  set heading ""
  set inside 0
  foreach line [split [read_text $path] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq "Metal"} {
      set heading $words
    } elseif {[lindex $words 0] eq "DIST"} {
      set header $words
      set rows {}
      set inside 1
    } elseif {$inside && [lindex $words 0] eq "END"} {
      lappend tables [list $heading $header $rows]
      set inside 0
    } elseif {$inside} {
      lappend rows $words
    }
  }
  return $tables
}

proc ratio {value nominal} {
  if {$nominal == 0 || $value == 0} {
    return 1.0
  }
  return [expr {double($value) / $nominal}]
}

proc corner_rules {reference nominal corner output} {
  set nominal_tables [rule_tables $nominal]
  set corner_tables  [rule_tables $corner]
  set lines {}
  set table -1
  set inside 0
  set heading ""
  foreach line [split [read_text $reference] \n] {
    set words [regexp -all -inline {\S+} $line]

    if {[lindex $words 0] eq "Metal"} {
      set heading $words
    } elseif {[lindex $words 0] eq "DIST"} {
      incr table
      set row 0
      set inside 1
      lassign [lindex $nominal_tables $table] nominal_heading nominal_header nominal_rows
      lassign [lindex $corner_tables $table]  corner_heading  corner_header  corner_rows
      if {$heading ne $nominal_heading || $heading ne $corner_heading
          || $words ne $nominal_header || $words ne $corner_header} {
        fail "extraction rules differ in table [expr {$table + 1}] ($heading)"
      }
      set resistance_only [expr {[lindex $heading 2] eq "RESOVER"}]
      set key_columns [expr {$resistance_only ? 2 : 1}]
    } elseif {$inside && [lindex $words 0] eq "END"} {
      set inside 0
    } elseif {$inside} {
      set nominal_row [lindex $nominal_rows $row]
      set corner_row  [lindex $corner_rows $row]
      set last [expr {$key_columns - 1}]
      if {[lrange $nominal_row 0 $last] ne [lrange $words 0 $last]} {
        # The separations of some RESOVER tables differ between the two sets.
        # Their resistance is the same in every row, so the first row serves.
        if {!$resistance_only} {
          fail "extraction rules differ in row [expr {$row + 1}] of table [expr {$table + 1}] ($heading)"
        }
        set nominal_row [lindex $nominal_rows 0]
        set corner_row  [lindex $corner_rows 0]
      }
      set columns [expr {$resistance_only ? {3} : {1 2 3}}]
      foreach column $columns {
        set scale [ratio [lindex $corner_row $column] [lindex $nominal_row $column]]
        lset words $column [format %.6g [expr {[lindex $words $column] * $scale}]]
      }
      set line [join $words]
      incr row
    }
    lappend lines $line
  }
  write_text $output [join $lines \n]
}

set rcx_dir [file join $work rcx]
file mkdir $rcx_dir
set rules(slow) [file join $rcx_dir max.rules]
set rules(fast) [file join $rcx_dir min.rules]
corner_rules $reference_rules $kit_rules(nom) $kit_rules(max) $rules(slow)
corner_rules $reference_rules $kit_rules(nom) $kit_rules(min) $rules(fast)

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
set router_drc_violations [lindex $counts end]

# ----------------------------------------------------------------------------
# KLayout DRC of the final GDS
# ----------------------------------------------------------------------------
# The kit's deck runs in full on one thread: main and extra rules, antenna and
# density. The minimum-density rules are not counted. The chip's fill meets
# them, and their 800 um window is larger than the whole block. The maximum
# densities and the slit rules are counted.
set density_minimums {
  AFil.g AFil.g2 GFil.g
  M1.j M2.j M3.j M4.j M5.j TM1.c TM2.c
  M1Fil.h M2Fil.h M3Fil.h M4Fil.h M5Fil.h
}
set drc_decks {main antenna density sg13g2_maximal}

set final_gds [file join $results 6_final.gds]
set drc_dir   [file join $work drc]
set drc_log   [file join $work drc.log]
if {![file isfile $final_gds]} {
  fail "missing 6_final.gds ($final_gds)"
}

note "running KLayout DRC (log in $drc_log)"
set status [catch {
  exec $python $drc_deck --path=$final_gds --topcell=$design --run_dir=$drc_dir \
    --mp=1 --density_thr=1 --run_mode=deep --antenna >& $drc_log
} message]

# run_drc.py exits 1 both when it finds markers and when a deck stops, so the
# log must show every deck started and the run finished.
set drc_text [read_text $drc_log]
foreach deck $drc_decks {
  if {![string match "*Running IHP-SG13G2 $deck checks*" $drc_text]} {
    fail "KLayout DRC did not run its $deck deck, see $drc_log"
  }
}
if {![string match "*Total DRC Run time*" $drc_text]
    || ($status && ![string match "*Violations were detected*" $drc_text])} {
  fail "KLayout DRC did not finish, see $drc_log"
}

set drc_report [file join $drc_dir 6_final_${design}_full.lyrdb]
set klayout_drc_markers 0
set left_out 0
set marker_count [dict create]
foreach {match rule} [regexp -all -inline {<category>'?([^<']*)'?</category>} [read_text $drc_report]] {
  dict incr marker_count $rule
}
dict for {rule count} $marker_count {
  if {$rule in $density_minimums} {
    incr left_out $count
  } else {
    incr klayout_drc_markers $count
    note "KLayout DRC: $count x $rule"
  }
}
if {$status && $klayout_drc_markers + $left_out == 0} {
  fail "KLayout DRC reported violations but $drc_report holds none"
}
note "KLayout DRC: $left_out minimum-density markers not counted"
set route_drc_violations [expr {$router_drc_violations + $klayout_drc_markers}]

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
set final_odb [file join $results 6_final.odb]
if {![file isfile $final_odb]} {
  fail "missing 6_final.odb ($final_odb)"
}

set liberty(slow) [file join $platform_dir lib sg13g2_stdcell_slow_1p08V_125C.lib]
set liberty(fast) [file join $platform_dir lib sg13g2_stdcell_fast_1p32V_m40C.lib]

foreach corner {slow fast} {
  set sta_script [file join $work sta_$corner.tcl]
  set sta_log    [file join $work sta_$corner.log]
  set spef       [file join $work $corner.spef]
  write_text $sta_script [string map [list \
      @LIB@ $liberty($corner) @ODB@ $final_odb @SDC@ $sdc \
      @RULES@ $rules($corner) @SPEF@ $spef] {
read_liberty @LIB@
read_db @ODB@
read_sdc @SDC@
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @RULES@
write_spef @SPEF@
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
# Flops that sample START
# ----------------------------------------------------------------------------
# START is asynchronous, so exactly one flop may take it. The synthesized
# netlist is traced forward from the port through combinational cells, and
# every register whose D input is reached is counted. A register reached on
# another pin is named but not counted.
set synth_odb  [file join $results 1_synth.odb]
set start_tcl  [file join $work start_flops.tcl]
set start_log  [file join $work start_flops.log]
if {![file isfile $synth_odb]} {
  fail "missing 1_synth.odb ($synth_odb)"
}
write_text $start_tcl [string map [list @LIB@ $liberty(slow) @ODB@ $synth_odb] {
read_liberty @LIB@
read_db @ODB@
set block [ord::get_db_block]

# registers
set registers 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] isSequential]} {
    incr registers
    if {[$inst findITerm D] eq "NULL"} {
      puts "figure unknown register [$inst getName] ([[$inst getMaster] getName]) has no D pin"
    }
  }
}
puts "figure registers $registers"

set port [$block findBTerm start]
if {$port eq "NULL" || [$port getNet] eq "NULL"} {
  puts "figure unknown no net on the start port"
  exit
}

# forward trace
set queue [list [$port getNet]]
set seen  [dict create [[$port getNet] getName] 1]
set data  {}
set other {}
while {[llength $queue]} {
  set queue [lassign $queue net]
  foreach iterm [$net getITerms] {
    if {![$iterm isInputSignal]} {
      continue
    }
    set inst [$iterm getInst]
    set pin  [[$iterm getMTerm] getName]
    if {[[$inst getMaster] isSequential]} {
      if {$pin eq "D"} {
        dict set data [$inst getName] 1
      } else {
        dict set other "[$inst getName]/$pin" 1
      }
      continue
    }
    foreach output [$inst getITerms] {
      set next [$output getNet]
      if {[$output isOutputSignal] && $next ne "NULL" && ![dict exists $seen [$next getName]]} {
        dict set seen [$next getName] 1
        lappend queue $next
      }
    }
  }
}
puts "figure start_nets [dict size $seen]"
puts "figure start_flops [dict size $data]"
puts "figure start_names [dict keys $data]"
puts "figure start_other [dict keys $other]"
}]
set status [catch {
  exec $openroad -no_init -threads 1 -exit $start_tcl >& $start_log
} message]
if {$status} {
  fail "START trace failed, see $start_log"
}
set start_text [read_text $start_log]
if {[regexp -line {^figure unknown (.*)$} $start_text -> reason]} {
  fail "START trace: $reason, see $start_log"
}
if {![regexp -line {^figure registers (\d+)$} $start_text -> registers] || $registers == 0} {
  fail "START trace found no register in 1_synth.odb, see $start_log"
}
if {![regexp -line {^figure start_flops (\d+)$} $start_text -> start_flops]} {
  fail "START trace gave no count, see $start_log"
}
regexp -line {^figure start_names ?(.*)$} $start_text -> start_names
regexp -line {^figure start_other ?(.*)$} $start_text -> start_other
note "START reaches the D input of $start_flops of $registers registers: $start_names"
if {$start_other ne ""} {
  note "START also reaches register pins other than D: $start_other"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
note "seq_power_uw is the $power_corner corner's total from 6_finish.rpt"
puts "route_drc_violations = $route_drc_violations"
puts "router_drc_violations = $router_drc_violations"
puts "klayout_drc_markers = $klayout_drc_markers"
puts "setup_slack_slow_ns = $slack(setup,slow)"
puts "hold_slack_slow_ns = $slack(hold,slow)"
puts "setup_slack_fast_ns = $slack(setup,fast)"
puts "hold_slack_fast_ns = $slack(hold,fast)"
puts "seq_power_uw = $seq_power_uw"
puts "start_flops = $start_flops"
