#!/usr/bin/env tclsh
# ============================================================================
# test_model_measure.tcl    known-answer tests of scripts/model_measure.tcl
# ============================================================================
package require Tcl 8.6

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [expr {$argc ? [file normalize [lindex $argv 0]] : [file join $root scripts model_measure.tcl]}]

# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] checks.tcl]

# Relative tolerance of one part in a million.
proc close_to {value expected} {
    near $value $expected [expr {1e-6 * abs($expected)}]
}

# Bad input must raise an error of the procedure, not return a figure. A
# missing procedure does not count as a refusal.
proc raises {script} {
    if {[catch {uplevel 1 $script} message] != 1} { return 0 }
    return [expr {![string match "invalid command name*" $message]}]
}

# A result for several checks. An error leaves it empty, so each of them fails.
proc measured {script} {
    if {[catch {uplevel 1 $script} result]} {
        puts "error: $result"
        return {}
    }
    return $result
}

proc field {result key} {
    if {[catch {dict get $result $key} value]} { return missing }
    return $value
}

check near_rejects_nan {![near nan 0 1e9]}
check near_rejects_inf {![near Inf 0 1e9]}

# settle.tcl only defines procedures when it is sourced
if {[catch {source [file join $root scripts settle.tcl]} message]
    || [catch {source $script} message]} {
    puts "FAIL source: $message"
    puts "0 passed, 1 failed"
    exit 1
}
foreach name {finite figures_from_log slope_fit ota_fit settle_time agreement_pct level_figures
              parameter_check deck_parameter record_start slew_drive vc_after} {
    check defined_$name {[llength [info procs $name]] == 1}
}

# ---------------------------------------------------------------------------
# finite
# ---------------------------------------------------------------------------
foreach word {0 1.5 -2e-3 +4.7E+02 1e-300} {
    check finite_$word {[finite $word] == 1}
}
foreach {name word} {
    nan nan NaN NaN inf inf negative_inf -Inf overflow 1e999 negative_overflow -1e999
    hex 0x10 empty {} letters abc two_points 1.2.3 unit 1.5m
} {
    check finite_refuses_$name {[finite $word] == 0}
}

# ---------------------------------------------------------------------------
# figures printed by a block run
# ---------------------------------------------------------------------------
set log {Circuit: ota offset
Doing analysis at TEMP = 27.000000
offset_mv = -0.8125
g_ms_peak = 9.5
  g_ms = 4.25
t.lin = 3e-9
note: the block run ends here
}
set figures [measured {figures_from_log $log {offset_mv g_ms t.lin}}]
check log_offset {[close_to [field $figures offset_mv] -0.8125]}
check log_g_ms {[close_to [field $figures g_ms] 4.25]}
check log_dotted {[close_to [field $figures t.lin] 3e-9]}
check log_only_names {[dict size $figures] == 3}

# a dot in a name matches only a dot
check log_dot_literal {[raises {figures_from_log "tXlin = 1.0\n" {t.lin}}]}

check log_missing_fails {[raises {figures_from_log $log {offset_mv r_nd_ohm}}]}
check log_empty_fails {[raises {figures_from_log "" {offset_mv}}]}
check log_duplicate_fails {[raises {figures_from_log "g_ms = 4.25\ng_ms = 4.25\n" {g_ms}}]}
check log_duplicate_spaced_fails {[raises {figures_from_log "g_ms = 4.25\n\n  g_ms=5\n" {g_ms}}]}
foreach {name value} {nan nan inf inf negative_inf -inf overflow 1e999 hex 0x1f garbled 4.2.5 unit 4.25mS} {
    check log_${name}_fails {[raises {figures_from_log "g_ms = $value\n" {g_ms}}]}
}
check log_trailing_word_fails {[raises {figures_from_log "g_ms = 4.25 mS\n" {g_ms}}]}
check log_no_value_fails {[raises {figures_from_log "g_ms =\n" {g_ms}}]}

# A name printed without a value must not take a number from the next line.
check log_value_on_next_line_fails {[raises {figures_from_log "g_ms =\n4.25\n" {g_ms}}]}

# ---------------------------------------------------------------------------
# straight-line fit
# ---------------------------------------------------------------------------
# Inside [-1, 1] the points lie on y = 2x except 3 at x = 1, so the fit over
# all five is 6 / 2.5 = 2.4, and 2 when either edge point is left out. The
# points outside the window fall steeply.
set xs {-3 -2 -1 -0.5 0 0.5 1 2 3}
set ys {40 30 -2 -1 0 1 3 -30 -40}
check slope_known {[close_to [slope_fit $xs $ys -1 1] 2.4]}
check slope_falling {[close_to [slope_fit $xs [lmap y $ys {expr {-$y + 7}}] -1 1] -2.4]}
check slope_scaled {[close_to [slope_fit [lmap x $xs {expr {1e-3 * $x}}] $ys -1e-3 1e-3] 2400.0]}

# a narrower window that leaves out the bent edge point
check slope_upper {[close_to [slope_fit $xs $ys -0.5 0.5] 2.0]}
check slope_whole {[close_to [slope_fit {0 1 2 3} {1 4 7 10} -10 10] 3.0]}

check slope_lengths_fail {[raises {slope_fit {0 1 2 3} {0 1 2} 0 3}]}
check slope_two_points_fail {[raises {slope_fit $xs $ys 0.4 1}]}
check slope_empty_fail {[raises {slope_fit {} {} 0 1}]}
check slope_reversed_window_fails {[raises {slope_fit $xs $ys 1 -1}]}
check slope_one_x_fails {[raises {slope_fit {0.1 0.1 0.1} {1 2 4} 0 1}]}

# Three equal x that round to a small positive spread are still one x.
check slope_one_x_rounded_fails {[raises {slope_fit {0.7 0.7 0.7} {1 2 4} 0 1}]}

foreach {name word} {nan nan inf Inf overflow 1e999 garbled x} {
    check slope_${name}_inside_fails {[raises {slope_fit $xs [lreplace $ys 4 4 $word] -1 1}]}
    check slope_${name}_outside_fails {[raises {slope_fit $xs [lreplace $ys 8 8 $word] -1 1}]}
    check slope_${name}_x_fails {[raises {slope_fit [lreplace $xs 0 0 $word] $ys -1 1}]}
}

# ---------------------------------------------------------------------------
# OTA sweep
# ---------------------------------------------------------------------------
# V_in from -10 to 10 mV in 1 mV steps. x = x0 + A1 V_in and I_sink = i0 +
# G V_in are straight inside the +-2.5 mV window. x clips at V_in = -2.7 and
# +2.8 mV, so a wider window bends the fit, and I_sink clips at -source and
# +sink from 3 mV on.
proc ota_sweep {a1 g source sink} {
    set inputs {}
    set xs {}
    set sinks {}
    for {set step -10} {$step <= 10} {incr step} {
        set input [expr {$step / 1000.0}]
        lappend inputs $input
        lappend xs [expr {0.05 + $a1 * min(max($input, -2.7e-3), 2.8e-3)}]
        lappend sinks [expr {min(max(1e-6 + $g * $input, -$source), $sink)}]
    }
    return [list $inputs $xs $sinks]
}

lassign [ota_sweep 150.0 6e-3 16e-6 25e-6] inputs xs sinks
set fit [measured {ota_fit $inputs $xs $sinks 2.5e-3}]
check ota_a1 {[close_to [field $fit a1] 150.0]}
check ota_g {[close_to [field $fit g] 6e-3]}
check ota_gm2 {[close_to [field $fit gm2] 4e-5]}
check ota_source {[close_to [field $fit i_source] 16e-6]}
check ota_sink {[close_to [field $fit i_sink_max] 25e-6]}

# the larger limit on the other side, and a gain that halves gm2
lassign [ota_sweep 300.0 6e-3 25e-6 16e-6] inputs xs sinks
set fit [measured {ota_fit $inputs $xs $sinks 2.5e-3}]
check ota_swapped_a1 {[close_to [field $fit a1] 300.0]}
check ota_swapped_gm2 {[close_to [field $fit gm2] 2e-5]}
check ota_swapped_source {[close_to [field $fit i_source] 25e-6]}
check ota_swapped_sink {[close_to [field $fit i_sink_max] 16e-6]}

lassign [ota_sweep 150.0 6e-3 16e-6 25e-6] inputs xs sinks
check ota_falling_x_fails {[raises {ota_fit $inputs [lmap x $xs {expr {-$x}}] $sinks 2.5e-3}]}
check ota_falling_sink_fails {[raises {ota_fit $inputs $xs [lreverse $sinks] 2.5e-3}]}
check ota_no_source_fails {[raises {ota_fit $inputs $xs [lmap i $sinks {expr {$i + 20e-6}}] 2.5e-3}]}
check ota_no_sink_fails {[raises {ota_fit $inputs $xs [lmap i $sinks {expr {$i - 30e-6}}] 2.5e-3}]}
check ota_short_fails {[raises {ota_fit [lrange $inputs 6 14] [lrange $xs 6 14] [lrange $sinks 6 14] 2.5e-3}]}
check ota_lengths_fail {[raises {ota_fit $inputs $xs [lrange $sinks 0 end-1] 2.5e-3}]}
check ota_narrow_window_fails {[raises {ota_fit $inputs $xs $sinks 0.5e-3}]}
foreach {name word} {nan nan inf -Inf garbled 1.6e-5A} {
    check ota_${name}_limit_fails {[raises {ota_fit $inputs $xs [lreplace $sinks 0 0 $word] 2.5e-3}]}
    check ota_${name}_x_fails {[raises {ota_fit $inputs [lreplace $xs end end $word] $sinks 2.5e-3}]}
    check ota_${name}_input_fails {[raises {ota_fit [lreplace $inputs 10 10 $word] $xs $sinks 2.5e-3}]}
}

# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------
# Piecewise-linear records in microseconds. The recovery flag rises from 0 to
# 1.2 V between 1 and 2 us, so t0 = 1.5 us. V_C falls from 0.5 V to 0.03 V at
# 5 us and to zero at 6 us, so it enters the 10 mV band at 5 + 2/3 us and the
# 20 mV band at 5 + 1/3 us, between samples.
proc record {times vc rec} {
    dict create time [lmap t $times {expr {1e-6 * $t}}] vc $vc rec $rec
}

set times {0 1 2 3 4 5 6 7 8}
set flag  {0 0 1.2 1.2 1.2 1.2 1.2 1.2 1.2}
set decay {0.5 0.5 0.5 0.2 0.1 0.03 0 0 0}
set expected [expr {(5.0 + 2.0 / 3.0 - 1.5) * 1e-6}]
check settle_above {[close_to [settle_time [record $times $decay $flag] 10e-3] $expected]}
check settle_below {[close_to [settle_time [record $times [lmap v $decay {expr {-$v}}] $flag] 10e-3] $expected]}
check settle_band {[close_to [settle_time [record $times $decay $flag] 20e-3] [expr {(5.0 + 1.0 / 3.0 - 1.5) * 1e-6}]]}

# The flag is high when the record starts, falls at 1.5 us and rises again
# at 3.5 us. Only the rise starts recovery.
set edge_flag {1.2 1.2 0 0 1.2 1.2 1.2 1.2 1.2}
check settle_rising_edge {[close_to [settle_time [record $times $decay $edge_flag] 10e-3] [expr {(5.0 + 2.0 / 3.0 - 3.5) * 1e-6}]]}

# a second rise of the flag at 6.5 us does not move t0
set twice {0 0 1.2 1.2 1.2 1.2 0 1.2 1.2}
check settle_first_rise {[close_to [settle_time [record $times $decay $twice] 10e-3] $expected]}

# A late 40 mV excursion at 7 us on either side: V_C leaves the band at
# 6.25 us and is back inside at 7.75 us.
foreach {name size} {positive 0.04 negative -0.04} {
    set late [lreplace $decay 7 7 $size]
    check settle_late_$name {[close_to [settle_time [record $times $late $flag] 10e-3] [expr {(7.75 - 1.5) * 1e-6}]]}
}

# within the band from t0 on
check settle_at_once {[near [settle_time [record $times {0.5 0.004 0 0 0 0 0 0 0} $flag] 10e-3] 0.0 1e-15]}

foreach {name end} {above 0.02 below -0.02} {
    check settle_ends_${name}_fails {[raises {settle_time [record $times [lreplace $decay end end $end] $flag] 10e-3}]}
}
check settle_no_flag_fails {[raises {settle_time [record $times $decay {0 0 0 0 0 0 0 0 0}] 10e-3}]}
check settle_flag_never_rises_fails {[raises {settle_time [record $times $decay {1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}] 10e-3}]}
check settle_missing_vc_fails {[raises {settle_time [dict remove [record $times $decay $flag] vc] 10e-3}]}
check settle_missing_flag_fails {[raises {settle_time [dict remove [record $times $decay $flag] rec] 10e-3}]}
check settle_empty_fails {[raises {settle_time [record {} {} {}] 10e-3}]}
check settle_one_sample_fails {[raises {settle_time [record {0} {0} {1.2}] 10e-3}]}
check settle_short_vc_fails {[raises {settle_time [record $times [lrange $decay 0 end-2] $flag] 10e-3}]}
check settle_nan_end_fails {[raises {settle_time [record $times [lreplace $decay end end nan] $flag] 10e-3}]}

# Values that the walk back from the end never reaches must still be refused.
check settle_short_flag_fails {[raises {settle_time [record $times $decay [lrange $flag 0 3]] 10e-3}]}
check settle_nan_vc_fails {[raises {settle_time [record $times [lreplace $decay 3 3 nan] $flag] 10e-3}]}
check settle_inf_vc_fails {[raises {settle_time [record $times [lreplace $decay 3 3 Inf] $flag] 10e-3}]}
check settle_garbled_vc_fails {[raises {settle_time [record $times [lreplace $decay 3 3 x] $flag] 10e-3}]}

# ---------------------------------------------------------------------------
# agreement
# ---------------------------------------------------------------------------
check agreement_above {[close_to [agreement_pct 110e-6 100e-6] 10.0]}
check agreement_below {[close_to [agreement_pct 90e-6 100e-6] 10.0]}
check agreement_double {[close_to [agreement_pct 200e-6 100e-6] 100.0]}
check agreement_half {[close_to [agreement_pct 50e-6 100e-6] 50.0]}
check agreement_equal {[near [agreement_pct 42e-6 42e-6] 0.0 1e-12]}
foreach {name model transistors} {
    zero_reference 1e-6 0 negative_reference 1e-6 -1e-6 nan_model nan 1e-6 nan_reference 1e-6 nan
    inf_model Inf 1e-6 inf_reference 1e-6 inf overflow 1e999 1e-6 garbled 1e-6 1.0us empty {} 1e-6
} {
    check agreement_${name}_fails {[raises {agreement_pct $model $transistors}]}
}

# ---------------------------------------------------------------------------
# DC level over repeated pulses
# ---------------------------------------------------------------------------
proc levels {values} {
    set text ""
    set cycle 0
    foreach value $values {
        append text "$cycle $value\n"
        incr cycle
    }
    return $text
}

# the largest |level| on either side, inside the record and at either end
foreach {name values last largest} {
    negative_larger {0.0 1e-3 -4e-3 2e-3 -1e-3}  -1e-3 4e-3
    positive_larger {0.0 -1e-3 4e-3 -2e-3 1e-3}  1e-3  4e-3
    largest_first   {-5e-3 1e-3 2e-3 0.0 3e-3}   3e-3  5e-3
    largest_last    {0.0 1e-3 -2e-3 3e-3 -6e-3}  -6e-3 6e-3
    positive_first  {5e-3 1e-3 2e-3 -3e-3 2e-3}  2e-3  5e-3
    all_negative    {-1e-3 -2e-3 -3e-3 -2.5e-3 -2e-3} -2e-3 3e-3
} {
    set result [measured {level_figures [levels $values] 4}]
    check level_${name}_last {[close_to [field $result last] $last]}
    check level_${name}_largest {[close_to [field $result largest] $largest]}
}
set result [measured {level_figures "\n0 0.5e-3\r\n1 -0.25e-3\n\n" 1}]
check level_blank_lines {[close_to [field $result last] -0.25e-3] && [close_to [field $result largest] 0.5e-3]}

set good {0.0 1e-3 -4e-3 2e-3 -1e-3}
check level_short_fails {[raises {level_figures [levels [lrange $good 0 3]] 4}]}
check level_long_fails {[raises {level_figures [levels [concat $good 0.0]] 4}]}
check level_empty_fails {[raises {level_figures "" 4}]}
check level_missing_cycle_fails {[raises {level_figures "0 0.0\n1 1e-3\n3 2e-3\n4 -1e-3\n5 0.0\n" 4}]}
check level_duplicate_cycle_fails {[raises {level_figures "0 0.0\n1 1e-3\n1 1e-3\n2 2e-3\n3 -1e-3\n" 4}]}
check level_swapped_cycles_fail {[raises {level_figures "0 0.0\n2 1e-3\n1 -4e-3\n3 2e-3\n4 -1e-3\n" 4}]}
check level_first_cycle_fails {[raises {level_figures "1 0.0\n2 1e-3\n3 -4e-3\n4 2e-3\n5 -1e-3\n" 4}]}
foreach {name line} {
    nan {2 nan} inf {2 -inf} overflow {2 1e999} garbled {2 -4e-3V} cycle {two -4e-3}
    fraction {2.0 -4e-3} extra_word {2 -4e-3 0} one_word {-4e-3}
} {
    set text [levels $good]
    set lines [split [string trimright $text \n] \n]
    set text [join [lreplace $lines 2 2 $line] \n]
    check level_${name}_fails {[raises {level_figures $text 4}]}
}

# ---------------------------------------------------------------------------
# parameters that the model used
# ---------------------------------------------------------------------------
# The model prints each value in full precision, which need not be the text
# that was passed.
proc used_lines {parameters} {
    set text ""
    dict for {name value} $parameters {
        if {[string is double -strict $value] && ![string is integer -strict $value]
            && ![catch {format %.17g $value} formatted]} {
            set value $formatted
        }
        append text "used $name = $value\n"
    }
    return $text
}

set given [dict create r_nd 35.4123 gm2 6.1e-05 i_lsb 1e-5 code 13]
set output "[used_lines $given]the model used its record file\nmodel_bench.sv:73: \$finish called at 1565000000 (1ps)\n"
set used [measured {parameter_check $given $output}]
check parameters_accepted {[dict size $used] == 4}
check parameters_r_nd {[close_to [field $used r_nd] 35.4123]}
check parameters_code {[field $used code] eq "13"}
check parameters_spaced {[dict size [measured {parameter_check {a1 57} "  used a1=57  \n"}]] == 1}
check parameters_other_forms {[dict size [measured {parameter_check {i_lsb 1e-5 t_lin 1.0e2} "used i_lsb = 0.00001\nused t_lin = 100\n"}]] == 2}

# misspelt, missing and garbled, as the model prints them
set misspelt [dict remove $given r_nd]
dict set misspelt r_nd_ohm 35.4123
set defaults [dict replace $given r_nd 40.0]
check parameters_misspelt_fails {[raises {parameter_check $misspelt [used_lines $defaults]}]}
check parameters_missing_fails {[raises {parameter_check [dict remove $given r_nd] [used_lines $defaults]}]}
check parameters_garbled_fails {[raises {parameter_check [dict replace $given r_nd garbage] [used_lines [dict replace $given r_nd 0]]}]}

# each rule alone, with nothing else wrong
check parameters_unprinted_fails {[raises {parameter_check [dict replace $given t_lin 100.0] [used_lines $given]}]}
check parameters_unpassed_fails {[raises {parameter_check $given "[used_lines $given]used t_lin = 100\n"}]}
check parameters_differs_fails {[raises {parameter_check $given [used_lines [dict replace $given r_nd 35.4124]]}]}
check parameters_last_digit_fails {[raises {parameter_check $given [string map {35.412300000000002 35.412300000000009} [used_lines $given]]}]}
check parameters_wrapped_fails {[raises {parameter_check [dict replace $given code 99999999999] [used_lines [dict replace $given code 1215752191]]}]}
foreach {name word} {garbled_echo garbage hex 0x0d overflow 1e999 nan nan empty {} unit 35.4ohm} {
    check parameters_passed_${name}_fails {[raises {parameter_check [dict replace $given r_nd $word] [used_lines [dict replace $given r_nd $word]]}]}
}

# a unit after the number, passed or printed
check parameters_passed_unit_fails {[raises {parameter_check [dict replace $given r_nd 35.4123ohm] [used_lines $given]}]}
check parameters_printed_unit_fails {[raises {parameter_check $given [string map {35.412300000000002 35.4123ohm} [used_lines $given]]}]}

# Icarus reads an empty value as zero without a warning.
check parameters_passed_blank_fails {[raises {parameter_check [dict replace $given r_nd {}] [used_lines [dict replace $given r_nd 0]]}]}
foreach {name word} {unknown x inf inf nan nan garbled 35.4.1} {
    check parameters_printed_${name}_fails {[raises {parameter_check $given [string map [list 35.412300000000002 $word] [used_lines $given]]}]}
}
check parameters_duplicate_fails {[raises {parameter_check $given "[used_lines $given]used r_nd = 35.4123\n"}]}
check parameters_unreadable_fails {[raises {parameter_check $given "[used_lines $given]used t_lin: 100\n"}]}
check parameters_trailing_word_fails {[raises {parameter_check $given "[used_lines [dict remove $given code]]used code = 13 cells\n"}]}
check parameters_not_at_start_fails {[raises {parameter_check $given "[used_lines [dict remove $given r_nd]]not used r_nd = 35.4123\n"}]}
check parameters_none_passed_fails {[raises {parameter_check {} ""}]}
check parameters_no_output_fails {[raises {parameter_check $given ""}]}
foreach {name line} {
    warning_first {WARNING: kpc_model.sv:45: Invalid real value passed to $value$plusargs:}
    warning_mixed {Warning: something}
    error_line    {Error: cannot write /tmp/x.dat}
    error_inside  {kpc_model_bench.sv:40: error: cannot open}
} {
    check parameters_${name}_fails {[raises {parameter_check $given "$line\n[used_lines $given]"}]}
}
check parameters_warning_last_fails {[raises {parameter_check $given "[used_lines $given]warning: late\n"}]}

# ---------------------------------------------------------------------------
# deck parameters
# ---------------------------------------------------------------------------
set deck {title line
.param codex = 5
.param code = 13
.param nstim=30
  .PARAM vtr_v = 0.020
* .param nrec = 100
.param vcm = {vcm_v+1}
}
check deck_code {[deck_parameter $deck code] == 13}
check deck_no_spaces {[deck_parameter $deck nstim] == 30}
check deck_upper_case {[close_to [deck_parameter $deck vtr_v] 0.020]}
check deck_commented_fails {[raises {deck_parameter $deck nrec}]}
check deck_missing_fails {[raises {deck_parameter $deck ngap}]}
check deck_expression_fails {[raises {deck_parameter $deck vcm}]}
check deck_twice_fails {[raises {deck_parameter "$deck.param code = 14\n" code}]}
check deck_trailing_word_fails {[raises {deck_parameter ".param code = 13 cells\n" code}]}

# ---------------------------------------------------------------------------
# slewing drive and residual
# ---------------------------------------------------------------------------
# The recovery flag rises at 1.5 us and TRIP at 4.5 us. WE - RE is -0.7,
# -0.75 and -0.72 V at the samples between them, lower before t0 and after
# the trip.
proc slewing {times diff rec trip} {
    set record [record $times [lrepeat [llength $times] 0.0] $rec]
    dict set record diff $diff
    dict set record trip $trip
    return $record
}
set trip  {0 0 0 0 0 1.2 1.2 1.2 1.2}
set diff  {-2.0 0.5 -0.7 -0.75 -0.72 -0.9 0.1 0 0}
check slew_known {[close_to [measured {slew_drive [slewing $times $diff $flag $trip]}] 0.75]}
check slew_lowest_first {[close_to [measured {slew_drive [slewing $times [lreplace $diff 2 2 -0.8] $flag $trip]}] 0.8]}
check slew_lowest_last {[close_to [measured {slew_drive [slewing $times [lreplace $diff 4 4 -0.8] $flag $trip]}] 0.8]}
check slew_forward {[close_to [measured {slew_drive [slewing $times [lmap v $diff {expr {$v + 1.0}}] $flag $trip]}] -0.25]}

# TRIP high when the record starts, or rising once before t0
check slew_trip_high_at_start {[close_to [measured {slew_drive [slewing $times $diff $flag {1.2 1.2 0 0 0 1.2 1.2 1.2 1.2}]}] 0.75]}
check slew_trip_before_t0 {[close_to [measured {slew_drive [slewing $times $diff $flag {0 1.2 0 0 0 1.2 1.2 1.2 1.2}]}] 0.75]}

check slew_no_trip_fails {[raises {slew_drive [slewing $times $diff $flag [lrepeat 9 0]]}]}
check slew_trip_only_before_fails {[raises {slew_drive [slewing $times $diff $flag {0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}]}]}
check slew_no_flag_fails {[raises {slew_drive [slewing $times $diff [lrepeat 9 0] $trip]}]}
check slew_missing_diff_fails {[raises {slew_drive [dict remove [slewing $times $diff $flag $trip] diff]}]}
check slew_missing_trip_fails {[raises {slew_drive [dict remove [slewing $times $diff $flag $trip] trip]}]}
check slew_short_diff_fails {[raises {slew_drive [slewing $times [lrange $diff 0 end-1] $flag $trip]}]}
check slew_nan_fails {[raises {slew_drive [slewing $times [lreplace $diff 7 7 nan] $flag $trip]}]}
check slew_garbled_trip_fails {[raises {slew_drive [slewing $times $diff $flag [lreplace $trip 0 0 x]]}]}

# V_C of the settling record 3.5 us after t0 is the sample at 5 us, and
# 2.25 us after t0 lies three quarters of the way from 0.2 V at 3 us to 0.1 V.
check vc_after_sample {[close_to [measured {vc_after [record $times $decay $flag] 3.5e-6}] 0.03]}
check vc_after_between {[close_to [measured {vc_after [record $times $decay $flag] 2.25e-6}] 0.125]}
check vc_after_negative {[close_to [measured {vc_after [record $times [lmap v $decay {expr {-$v}}] $flag] 2.25e-6}] -0.125]}
check vc_after_t0 {[close_to [measured {vc_after [record $times $decay $flag] 0}] 0.5]}
check vc_after_end {[near [measured {vc_after [record $times [lreplace $decay end end 2e-3] $flag] 6.5e-6}] 2e-3 1e-12]}
check vc_after_rising_edge {[close_to [measured {vc_after [record $times $decay $edge_flag] 0.25e-6}] 0.125]}
check vc_after_past_end_fails {[raises {vc_after [record $times $decay $flag] 6.6e-6}]}
check vc_after_negative_time_fails {[raises {vc_after [record $times $decay $flag] -1e-6}]}
check vc_after_garbled_time_fails {[raises {vc_after [record $times $decay $flag] 2us}]}
check vc_after_no_flag_fails {[raises {vc_after [record $times $decay [lrepeat 9 0]] 1e-6}]}
check vc_after_missing_vc_fails {[raises {vc_after [dict remove [record $times $decay $flag] vc] 1e-6}]}
check vc_after_nan_fails {[raises {vc_after [record $times [lreplace $decay 1 1 nan] $flag] 1e-6}]}
check vc_after_short_flag_fails {[raises {vc_after [record $times $decay [lrange $flag 0 end-1]] 1e-6}]}

puts "model_measure: [llength $misses] missed: $misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
