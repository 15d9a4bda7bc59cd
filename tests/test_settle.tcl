#!/usr/bin/env tclsh
# ============================================================================
# test_settle.tcl    known-answer tests of scripts/settle.tcl
# ============================================================================
package require Tcl 8.6

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [expr {$argc ? [file normalize [lindex $argv 0]] : [file join $root scripts settle.tcl]}]
set work   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] settle-test-[pid]]
file mkdir $work

# ---------------------------------------------------------------------------
# synthetic channel records
# ---------------------------------------------------------------------------
# The waveform follows the bench. BUSY rises at 50 us, a 300 us stimulus from
# 51 us charges V_C to 0.65 V with a 0.26 V drop across the spread resistance, and
# recovery starts at t0 = 550 us. From t0 V_C decays as
# sign * amplitude * exp(-(t - t0) / tau), and TRIP rises at trip_at after t0.
# diff = pre + offset + V_C, where offset is the residual and pre_early is the
# level before 39 us. Each bump is a list of from, to and size after t0: bump
# adds to diff alone, vc_bump to V_C and so to diff, and triangle adds a
# triangle to diff that peaks halfway. Every step has 1 ns edges whose corners
# are samples of their own, so the record is exactly the piecewise-linear
# waveform and its time steps are uneven.
proc ramp {t at} {
    set edge 1e-9
    expr {$t <= $at ? 0.0 : ($t >= $at + $edge ? 1.0 : ($t - $at) / $edge)}
}

proc bumps {t t0 list} {
    set sum 0.0
    foreach {from to size} $list {
        set sum [expr {$sum + $size * ([ramp $t [expr {$t0 + $from}]] - [ramp $t [expr {$t0 + $to}]])}]
    }
    return $sum
}

proc triangles {t t0 list} {
    set sum 0.0
    foreach {from to size} $list {
        set half [expr {0.5 * ($to - $from)}]
        set distance [expr {abs($t - $t0 - $from - $half)}]
        set sum [expr {$sum + $size * max(0.0, 1.0 - $distance / $half)}]
    }
    return $sum
}

proc write_record {path args} {
    array set option {
        pre 0.0 pre_early {} offset 0.0 amplitude 0.65 tau 50e-6 trip_at 91e-6
        trip_dip {} bump {} vc_bump {} triangle {} stop 1.3e-3 step 0.5e-6 sign 1
    }
    array set option $args
    if {$option(pre_early) eq ""} { set option(pre_early) $option(pre) }
    set t0 550e-6

    # sample times in whole picoseconds: a fixed grid and every edge's corners
    set corners {}
    foreach at [list 39e-6 50e-6 51e-6 351e-6 $t0 [expr {$t0 + $option(trip_at)}]] {
        lappend corners $at [expr {$at + 1e-9}]
    }
    foreach {from to size} [concat $option(bump) $option(vc_bump) $option(trip_dip)] {
        foreach at [list [expr {$t0 + $from}] [expr {$t0 + $to}]] {
            lappend corners $at [expr {$at + 1e-9}]
        }
    }
    foreach {from to size} $option(triangle) {
        lappend corners [expr {$t0 + $from}] [expr {$t0 + 0.5 * ($from + $to)}] [expr {$t0 + $to}]
    }
    set picoseconds {}
    set last [expr {round($option(stop) * 1e12)}]
    for {set ps 0} {$ps <= $last} {incr ps [expr {round($option(step) * 1e12)}]} { lappend picoseconds $ps }
    foreach corner $corners { lappend picoseconds [expr {round($corner * 1e12)}] }

    set channel [open $path w]
    foreach ps [lsort -integer -unique $picoseconds] {
        if {$ps > $last} continue
        set t [expr {$ps * 1e-12}]
        set busy [expr {1.2 * [ramp $t 50e-6]}]
        set rec  [expr {1.2 * [ramp $t $t0]}]
        set charge [expr {0.65 * min(max(($t - 51e-6) / 300e-6, 0.0), 1.0)}]
        set decay [expr {$option(sign) * $option(amplitude) * exp(-max($t - $t0, 0.0) / $option(tau))}]
        set after [ramp $t $t0]
        set vc [expr {(1.0 - $after) * $charge + $after * $decay + [bumps $t $t0 $option(vc_bump)]}]
        set drop [expr {0.26 * ([ramp $t 51e-6] - [ramp $t 351e-6])}]
        set trip [expr {max(1.2 * [ramp $t [expr {$t0 + $option(trip_at)}]],
            [bumps $t $t0 $option(trip_dip)])}]
        set level [expr {$option(pre_early) + ($option(pre) - $option(pre_early)) * [ramp $t 39e-6]}]
        set diff [expr {$level + $vc + $drop + $option(offset) * $after
            + [bumps $t $t0 $option(bump)] + [triangles $t $t0 $option(triangle)]}]
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e" \
            $t $diff $t $vc $t $rec $t $trip $t $busy]
    }
    close $channel
}

# ---------------------------------------------------------------------------
# runner and checks
# ---------------------------------------------------------------------------
proc run_settle {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures $output]
}

source [file join [file dirname [file normalize [info script]]] checks.tcl]

# Bad input must end with the script's own reason and status 1, not a Tcl
# error trace from arithmetic on a word that should have been refused.
proc fails_cleanly {status output} {
    expr {$status != 0 && [regexp -line {^settle: } $output]
        && ![string match "*while executing*" $output]}
}

proc figure {figures name} {
    if {[dict exists $figures $name]} { return [dict get $figures $name] }
    return missing
}

proc record {name args} {
    set path [file join $::work $name.dat]
    write_record $path {*}$args
    return $path
}

# The mean over a trailing window of an exponential decay, relative to its
# value at the window's end.
proc window_gain {tau width} { expr {$tau * (exp($width / $tau) - 1.0) / $width} }

check near_rejects_nan {![near nan 0 1e9]}
check near_rejects_inf {![near Inf 0 1e9]}

# ---------------------------------------------------------------------------
# known settling time and period means
# ---------------------------------------------------------------------------
set tau 50e-6
set expected_t10 [expr {1e6 * $tau * log(0.65 / 0.01)}]
lassign [run_settle [record base tau $tau pre 0.4e-3 offset 2e-3]] status figures output
check base_runs {$status == 0}
check base_t10 {[near [figure $figures t10_us] $expected_t10 0.5]}
check base_trip {[near [figure $figures t_trip_us] 91.0 0.6]}
check base_pre {[near [figure $figures pre_pulse_mv] 0.4 1e-6]}
check base_residual_600 {[near [figure $figures residual_600_mv] 2.0 0.01]}
check base_residual_700 {[near [figure $figures residual_700_mv] 2.0 0.01]}
set expected_kick [expr {2.0 + 650.0 * exp(-590e-6 / $tau) * [window_gain $tau 1e-6]}]
check base_kick {[near [figure $figures kick_600_mv] $expected_kick 1e-3]}
check base_quiet_nan {[figure $figures quiet_1mv_us] eq "nan"}
check base_quiet_reason {[string match "*more than 1 mV*" $output]}

# factor 2 in the time constant doubles t10
lassign [run_settle [record slow tau [expr {2 * $tau}]]] status figures
check factor2_t10 {[near [figure $figures t10_us] [expr {2 * $expected_t10}] 1.0]}

# factor 2 in the residual
lassign [run_settle [record double offset 4e-3]] status figures
check factor2_residual {[near [figure $figures residual_600_mv] 4.0 0.01]}

# swapped sign: a negative decay and a residual below the pre-pulse value
lassign [run_settle [record negative sign -1 offset -3e-3 pre 1e-3]] status figures
check sign_t10 {[near [figure $figures t10_us] $expected_t10 0.5]}
check sign_residual {[near [figure $figures residual_600_mv] 3.0 0.01]}

# swapped edge: TRIP still high from before t0 falls at 40 us; only the rise counts
lassign [run_settle [record edge trip_dip {-10e-6 40e-6 1.2}]] status figures
check edge_trip {[near [figure $figures t_trip_us] 91.0 0.6]}

# late excursion: t10 is the last time V_C leaves the band, not the first entry
lassign [run_settle [record late vc_bump {300e-6 310e-6 0.02}]] status figures
check late_t10 {[near [figure $figures t10_us] 310.0 0.6]}

# Period means take exactly one period: a different level just before each
# window would move a longer one.
lassign [run_settle [record window pre 0.4e-3 pre_early 1.4e-3 offset 2e-3 \
    bump {580e-6 590e-6 10e-3 680e-6 690e-6 10e-3}]] status figures
check window_pre {[near [figure $figures pre_pulse_mv] 0.4 1e-3]}
check window_residual_600 {[near [figure $figures residual_600_mv] 2.0 0.01]}
check window_residual_700 {[near [figure $figures residual_700_mv] 2.0 0.01]}

# A bump inside the period that ends at t0 + 600 us (or 700 us) counts by its
# share of the period, one in the period that starts there not at all.
lassign [run_settle [record residual_inside tau 20e-6 offset 2e-3 \
    bump {592e-6 597e-6 4e-3 692e-6 697e-6 4e-3}]] status figures
check residual_inside_600 {[near [figure $figures residual_600_mv] 4.0 0.01]}
check residual_inside_700 {[near [figure $figures residual_700_mv] 4.0 0.01]}
lassign [run_settle [record residual_after tau 20e-6 offset 2e-3 \
    bump {602e-6 608e-6 10e-3 702e-6 708e-6 10e-3}]] status figures
check residual_after_600 {[near [figure $figures residual_600_mv] 2.0 0.01]}
check residual_after_700 {[near [figure $figures residual_700_mv] 2.0 0.01]}

# The residual is the magnitude of the period's mean error, not the mean of
# its magnitude: -6 mV for half the period on 2 mV means -1 mV, and 5 mV
# then -5 mV for 3 us each on 1 mV means 1 mV.
lassign [run_settle [record residual_signed tau 20e-6 pre 0.4e-3 offset 2e-3 \
    bump {591e-6 596e-6 -6e-3}]] status figures
check residual_signed {[near [figure $figures residual_600_mv] 1.0 0.01]}
lassign [run_settle [record residual_balanced tau 20e-6 pre 0.4e-3 offset 1e-3 \
    bump {592e-6 595e-6 5e-3 595e-6 598e-6 -5e-3}]] status figures
check residual_balanced {[near [figure $figures residual_600_mv] 1.0 0.01]}

# worst-of pick in both orders and with either sign larger
foreach {name bump} {
    peak_order_a {591e-6 593e-6  3e-3 595e-6 597e-6 -5e-3}
    peak_order_b {591e-6 593e-6 -5e-3 595e-6 597e-6  3e-3}
    peak_order_c {591e-6 593e-6  5e-3 595e-6 597e-6 -3e-3}
    peak_order_d {591e-6 593e-6 -3e-3 595e-6 597e-6  5e-3}
} {
    lassign [run_settle [record $name tau 20e-6 bump $bump]] status figures
    check $name {[near [figure $figures peak_600_mv] 5.0 0.01]}
}

# a record that never settles reports nan, not a time, on either side
lassign [run_settle [record unsettled tau 1e-3]] status figures
check unsettled_nan {[figure $figures t10_us] eq "nan"}
lassign [run_settle [record unsettled_negative tau 1e-3 sign -1]] status figures
check unsettled_negative_nan {[figure $figures t10_us] eq "nan"}

# ---------------------------------------------------------------------------
# kick: largest excursion of the 1 us trailing mean in the 600 us period
# ---------------------------------------------------------------------------
# A bump of size s and length d under 1 us gives a mean of s * d / 1 us.
foreach {name bump} {
    kick_order_a {592e-6 592.4e-6 10e-3 596e-6 596.3e-6 -10e-3}
    kick_order_b {592e-6 592.3e-6 10e-3 596e-6 596.4e-6 -10e-3}
} {
    lassign [run_settle [record $name tau 20e-6 pre 0.4e-3 bump $bump]] status figures
    check $name {[near [figure $figures kick_600_mv] 4.0 0.01]}
}

lassign [run_settle [record kick_negative tau 20e-6 bump {593e-6 594e-6 -6e-3}]] status figures
check kick_negative {[near [figure $figures kick_600_mv] 6.0 0.01]}

# The window trails: a bump ending 0.2 us before the period counts in full,
# one 0.1 us after it not at all, and neither does one 2 us before it.
lassign [run_settle [record kick_ends tau 20e-6 \
    bump {587e-6 588e-6 10e-3 589.5e-6 589.8e-6 10e-3 600.1e-6 600.6e-6 10e-3}]] status figures
check kick_ends {[near [figure $figures kick_600_mv] 3.0 0.01]}

# A 2 us triangle of 10 mV peaks in its mean (7.5 mV) between samples.
lassign [run_settle [record kick_turn tau 20e-6 triangle {593.1e-6 595.1e-6 10e-3}]] status figures
check kick_turn {[near [figure $figures kick_600_mv] 7.5 0.01]}

# A 10 ns spike of 50 mV means 0.5 mV, below a 2 us kick of 2 mV, however
# many samples its edges add.
lassign [run_settle [record kick_spike tau 20e-6 \
    bump {592e-6 594e-6 2e-3 595e-6 595.01e-6 50e-3}]] status figures
check kick_spike {[near [figure $figures kick_600_mv] 2.0 0.01]}
check kick_spike_peak {[near [figure $figures peak_600_mv] 50.0 0.01]}

# ---------------------------------------------------------------------------
# quiet time: the 1 us trailing mean within 1 mV from then on
# ---------------------------------------------------------------------------
# The mean of the decay falls to 1 mV at tau * ln(0.65 V * gain / 1 mV).
set expected_quiet [expr {1e6 * $tau * log(650.0 * [window_gain $tau 1e-6])}]
lassign [run_settle [record quiet tau $tau pre 0.4e-3]] status figures
check quiet_decay {[near [figure $figures quiet_1mv_us] $expected_quiet 0.05]}
lassign [run_settle [record quiet_negative tau $tau pre 0.4e-3 sign -1]] status figures
check quiet_decay_negative {[near [figure $figures quiet_1mv_us] $expected_quiet 0.05]}

# A late bump of -5 mV from 400 to 402 us: its mean leaves the band until
# 402.8 us, long after the decay settles.
lassign [run_settle [record quiet_late tau 20e-6 pre 0.4e-3 bump {400e-6 402e-6 -5e-3}]] status figures
check quiet_late {[near [figure $figures quiet_1mv_us] 402.8 0.01]}

# With no decay the 0.65 V gap level leaves the trailing window by 1 mV at
# t0 + 1 us - 1 us * 1 mV / 0.65 V.
lassign [run_settle [record quiet_at_once amplitude 0.0 pre 0.4e-3]] status figures
check quiet_at_once {[near [figure $figures quiet_1mv_us] [expr {1.0 - 1.0 / 650.0}] 0.001]}

foreach {name offset} {quiet_never 3e-3 quiet_never_negative -3e-3} {
    lassign [run_settle [record $name tau 20e-6 offset $offset]] status figures output
    check $name {[figure $figures quiet_1mv_us] eq "nan" && [string match "*more than 1 mV*" $output]}
}

# ---------------------------------------------------------------------------
# bad input must fail
# ---------------------------------------------------------------------------
lassign [run_settle [file join $work missing.dat]] status figures output
check missing_file_fails {[fails_cleanly $status $output]}

proc with_line {name text {mode a}} {
    set path [record $name]
    set channel [open $path $mode]
    puts $channel $text
    close $channel
    return $path
}

lassign [run_settle [with_line garbled "1.3e-3 0.1 1.3e-3 x 1.3e-3 1.2 1.3e-3 1.2 1.3e-3 1.2"]] status figures output
check garbled_line_fails {[fails_cleanly $status $output]}

foreach {name word} {nan nan inf Inf negative_inf -inf overflow 1e999 hex 0x10} {
    lassign [run_settle [with_line ${name}_value "1.3e-3 $word 1.3e-3 0 1.3e-3 1.2 1.3e-3 1.2 1.3e-3 1.2"]] status figures output
    check ${name}_input_fails {[fails_cleanly $status $output]}
}

lassign [run_settle [with_line cut_line "1.3e-3 0.1 1.3e-3 0 1.3e-3"]] status figures output
check truncated_line_fails {[fails_cleanly $status $output]}

set file [file join $work short.dat]
set channel [open $file w]
puts $channel "0 0 0 0 0 0"
puts $channel "1e-6 0 1e-6 0 1e-6 0"
close $channel
lassign [run_settle $file] status figures output
check missing_column_fails {[fails_cleanly $status $output]}

set file [file join $work empty.dat]
close [open $file w]
lassign [run_settle $file] status figures output
check empty_file_fails {[fails_cleanly $status $output]}

lassign [run_settle [record norecovery stop 500e-6]] status figures output
check no_recovery_fails {[fails_cleanly $status $output]}

# the record stops 695 us after t0, inside the 700 us period
lassign [run_settle [record truncated stop 1.245e-3]] status figures output
check truncated_record_fails {[fails_cleanly $status $output]}

# two lines in the middle of the record swapped
set file [record backwards]
set channel [open $file r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
set lines [lreplace $lines 1000 1001 [lindex $lines 1001] [lindex $lines 1000]]
set channel [open $file w]
puts $channel [join $lines \n]
close $channel
lassign [run_settle $file] status figures output
check backwards_time_fails {[fails_cleanly $status $output]}

file delete -force $work
puts "settle: [llength $misses] missed: $misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
