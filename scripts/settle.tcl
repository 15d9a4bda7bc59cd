#!/usr/bin/env tclsh
# ============================================================================
# settle.tcl    channel settling figures from a wrdata record
# ============================================================================
# Reads the columns written by the channel bench (time and value pairs):
#   diff = V(WE) - V(RE), vc = double-layer voltage, rec = recovery flag,
#   trip = TRIP output, busy = BUSY output
# and prints pre_pulse_mv, residual_600_mv, residual_700_mv, peak_600_mv,
# t_trip_us and t10_us. Any unreadable input ends with exit code 1.

package require Tcl 8.6

proc fail {message} {
    puts stderr "settle: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------
proc read_record {path names} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set columns [expr {2 * [llength $names]}]
    set record [dict create time {}]
    foreach name $names { dict set record $name {} }
    set previous -Inf
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            fail "line $number has [llength $words] fields, not $columns"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]} {
                fail "line $number: '$word' is not a number"
            }
        }
        set time [lindex $words 0]
        if {$time < $previous} { fail "line $number: time runs backwards" }
        set previous $time
        dict lappend record time $time
        set index 1
        foreach name $names {
            dict lappend record $name [lindex $words $index]
            incr index 2
        }
    }
    if {[llength [dict get $record time]] < 2} { fail "$path holds no waveform" }
    return $record
}

# ---------------------------------------------------------------------------
# waveform measures
# ---------------------------------------------------------------------------
# Time-weighted mean over [from, to], trapezoidal, with the ends interpolated.
proc window_mean {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        fail "window [format %.6g $from] to [format %.6g $to] s lies outside the record"
    }
    set area 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to || $t1 == $t0} continue
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Largest |value - reference| over [from, to], samples and interpolated ends.
proc window_peak {times values from to reference} {
    set peak -1.0
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t < $from || $t > $to} continue
        set peak [expr {max($peak, abs([lindex $values $i] - $reference))}]
    }
    foreach t [list $from $to] {
        set peak [expr {max($peak, abs([value_at $times $values $t] - $reference))}]
    }
    return $peak
}

proc value_at {times values t} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    fail "time [format %.6g $t] s lies outside the record"
}

# First rising crossing of level after time after; empty when there is none.
proc first_rise {times values level after} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $after} continue
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times [expr {$i - 1}]]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return {}
}

# Time from which |value| stays within band: the last outward crossing.
proc settled_from {times values band after} {
    set count [llength $times]
    if {abs([lindex $values end]) > $band} { return {} }
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set t1 [lindex $times $i]
        if {$t1 <= $after} { return $after }
        set v0 [expr {abs([lindex $values [expr {$i - 1}]])}]
        set v1 [expr {abs([lindex $values $i])}]
        if {$v0 > $band && $v1 <= $band} {
            set t0 [lindex $times [expr {$i - 1}]]
            return [expr {$t0 + ($v0 - $band) * ($t1 - $t0) / ($v0 - $v1)}]
        }
    }
    return $after
}

# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
proc main {argv} {
    set period 10e-6
    set band 10e-3
    set path {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -period { set argv [lassign $argv period] }
            -band   { set argv [lassign $argv band] }
            default { set path $word }
        }
    }
    foreach {name value} [list period $period band $band] {
        if {![string is double -strict $value] || $value <= 0} { fail "-$name takes a positive number" }
    }
    if {$path eq ""} { fail "usage: settle.tcl ?-period s? ?-band V? FILE" }

    set record [read_record $path {diff vc rec trip busy}]
    set times [dict get $record time]
    set high [expr {0.5 * [tcl::mathfunc::max {*}[dict get $record rec]]}]
    if {$high <= 0} { fail "the recovery flag never rises" }

    set start [first_rise $times [dict get $record busy] $high [lindex $times 0]]
    if {$start eq ""} { fail "BUSY never rises, so there is no pre-pulse period" }
    set t0 [first_rise $times [dict get $record rec] $high $start]
    if {$t0 eq ""} { fail "recovery never starts" }

    set diff [dict get $record diff]
    set pre [window_mean $times $diff [expr {$start - $period}] $start]
    puts [format "pre_pulse_mv = %.6g" [expr {1e3 * $pre}]]

    foreach after {600e-6 700e-6} label {600 700} {
        set end [expr {$t0 + $after}]
        set mean [window_mean $times $diff [expr {$end - $period}] $end]
        puts [format "residual_%s_mv = %.6g" $label [expr {1e3 * abs($mean - $pre)}]]
    }
    set end [expr {$t0 + 600e-6}]
    set peak [window_peak $times $diff [expr {$end - $period}] $end $pre]
    puts [format "peak_600_mv = %.6g" [expr {1e3 * $peak}]]

    report_time t_trip_us [first_rise $times [dict get $record trip] $high $t0] $t0 \
        "TRIP never rose after recovery started"
    report_time t10_us [settled_from $times [dict get $record vc] $band $t0] $t0 \
        "the double-layer voltage ends outside the band"
}

# A time after t0 in us, or nan with the reason on stderr when there is none.
proc report_time {name time t0 reason} {
    if {$time eq ""} {
        puts stderr "settle: $reason"
        puts "$name = nan"
    } else {
        puts [format "%s = %.6g" $name [expr {1e6 * ($time - $t0)}]]
    }
}

main $argv
