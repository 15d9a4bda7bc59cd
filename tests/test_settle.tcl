#!/usr/bin/env tclsh
# ============================================================================
# test_settle.tcl    known-answer tests of scripts/settle.tcl
# ============================================================================
package require Tcl 8.6

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root scripts settle.tcl]
set work    [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] settle-test-[pid]]
file mkdir $work
set passed 0
set failed 0
set misses {}

# ---------------------------------------------------------------------------
# synthetic channel records
# ---------------------------------------------------------------------------
# The waveform follows the bench: BUSY rises at 50 us, recovery starts at
# 550 us, V_C decays as amplitude * exp(-(t - t0) / tau) and TRIP rises at
# trip_at after t0. diff = pre + offset + V_C, where offset is the residual;
# bump adds steps to diff alone, vc_bump to V_C and so to diff.
proc write_record {path args} {
    array set option {
        pre 0.0 offset 0.0 amplitude 0.65 tau 50e-6 trip_at 91e-6
        trip_dip {} bump {} vc_bump {} stop 1.3e-3 step 0.5e-6 sign 1
    }
    array set option $args
    set t0 550e-6
    set channel [open $path w]
    for {set t 0.0} {$t <= $option(stop)} {set t [expr {$t + $option(step)}]} {
        set busy [expr {$t >= 50e-6 ? 1.2 : 0.0}]
        set rec  [expr {$t >= $t0 ? 1.2 : 0.0}]
        set vc 0.0
        if {$t >= $t0} {
            set vc [expr {$option(sign) * $option(amplitude) * exp(-($t - $t0) / $option(tau))}]
        }
        foreach {from to size} $option(vc_bump) {
            if {$t >= $t0 + $from && $t < $t0 + $to} { set vc [expr {$vc + $size}] }
        }
        set trip [expr {$t >= $t0 + $option(trip_at) ? 1.2 : 0.0}]
        if {$option(trip_dip) ne "" && $t >= $t0 + [lindex $option(trip_dip) 0]
            && $t < $t0 + [lindex $option(trip_dip) 1]} {
            set trip 1.2
        }
        set diff [expr {$option(pre) + $vc + ($t >= $t0 ? $option(offset) : 0.0)}]
        foreach {from to size} $option(bump) {
            if {$t >= $t0 + $from && $t < $t0 + $to} { set diff [expr {$diff + $size}] }
        }
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e" \
            $t $diff $t $vc $t $rec $t $trip $t $busy]
    }
    close $channel
}

proc run_settle {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures $output]
}

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        lappend ::misses $name
        puts "FAIL $name: $condition"
    }
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# known settling time
# ---------------------------------------------------------------------------
set tau 50e-6
set expected_t10 [expr {1e6 * $tau * log(0.65 / 0.01)}]
set file [file join $work base.dat]
write_record $file tau $tau pre 0.4e-3 offset 2e-3
lassign [run_settle $file] status figures
check base_runs {$status == 0}
check base_t10 {[near [dict get $figures t10_us] $expected_t10 0.5]}
check base_trip {[near [dict get $figures t_trip_us] 91.0 0.6]}
check base_pre {[near [dict get $figures pre_pulse_mv] 0.4 1e-6]}
check base_residual_600 {[near [dict get $figures residual_600_mv] 2.0 0.01]}
check base_residual_700 {[near [dict get $figures residual_700_mv] 2.0 0.01]}

# factor 2 in the time constant doubles t10
set file [file join $work slow.dat]
write_record $file tau [expr {2 * $tau}]
lassign [run_settle $file] status figures
check factor2_t10 {[near [dict get $figures t10_us] [expr {2 * $expected_t10}] 1.0]}

# factor 2 in the residual
set file [file join $work double.dat]
write_record $file offset 4e-3
lassign [run_settle $file] status figures
check factor2_residual {[near [dict get $figures residual_600_mv] 4.0 0.01]}

# swapped sign: a negative decay and a residual below the pre-pulse value
set file [file join $work negative.dat]
write_record $file sign -1 offset -3e-3 pre 1e-3
lassign [run_settle $file] status figures
check sign_t10 {[near [dict get $figures t10_us] $expected_t10 0.5]}
check sign_residual {[near [dict get $figures residual_600_mv] 3.0 0.01]}

# swapped edge: TRIP still high from before t0 falls at 40 us; only the rise counts
set file [file join $work edge.dat]
write_record $file trip_at 91e-6 trip_dip {-10e-6 40e-6}
lassign [run_settle $file] status figures
check edge_trip {[near [dict get $figures t_trip_us] 91.0 0.6]}

# late excursion: t10 is the last time V_C leaves the band, not the first entry
set file [file join $work late.dat]
write_record $file vc_bump {300e-6 310e-6 0.02}
lassign [run_settle $file] status figures
check late_t10 {[near [dict get $figures t10_us] 310.0 0.6]}

# worst-of pick in both orders inside the 600 us period
set file [file join $work order_a.dat]
write_record $file bump {591e-6 593e-6 3e-3 595e-6 597e-6 -5e-3}
lassign [run_settle $file] status figures
check peak_order_a {[near [dict get $figures peak_600_mv] 5.0 0.01]}
set file [file join $work order_b.dat]
write_record $file bump {591e-6 593e-6 -5e-3 595e-6 597e-6 3e-3}
lassign [run_settle $file] status figures
check peak_order_b {[near [dict get $figures peak_600_mv] 5.0 0.01]}

# a record that never settles reports nan, not a time
set file [file join $work unsettled.dat]
write_record $file tau 1e-3
lassign [run_settle $file] status figures
check unsettled_nan {[dict get $figures t10_us] eq "nan"}

# ---------------------------------------------------------------------------
# bad input must fail
# ---------------------------------------------------------------------------
lassign [run_settle [file join $work missing.dat]] status
check missing_file_fails {$status != 0}

set file [file join $work garbled.dat]
write_record $file
set channel [open $file a]
puts $channel "1.3e-3 0.1 1.3e-3 x 1.3e-3 1.2 1.3e-3 1.2 1.3e-3 1.2"
close $channel
lassign [run_settle $file] status
check garbled_line_fails {$status != 0}

set file [file join $work short.dat]
set channel [open $file w]
puts $channel "0 0 0 0 0 0"
puts $channel "1e-6 0 1e-6 0 1e-6 0"
close $channel
lassign [run_settle $file] status
check missing_column_fails {$status != 0}

set file [file join $work empty.dat]
close [open $file w]
lassign [run_settle $file] status
check empty_file_fails {$status != 0}

set file [file join $work norecovery.dat]
write_record $file stop 500e-6
lassign [run_settle $file] status
check no_recovery_fails {$status != 0}

file delete -force $work
puts "settle: [llength $misses] missed: $misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
