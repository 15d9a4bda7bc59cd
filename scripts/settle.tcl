#!/usr/bin/env tclsh
# ============================================================================
# settle.tcl    channel settling figures from a wrdata record
# ============================================================================
package require Tcl 8.6

proc fail {message} {
    puts stderr "settle: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------
# wrdata repeats the time before every value, so a line holds 2 words a column.
# Tcl reads nan, inf, hexadecimal and overflowing words as numbers, so any
# letter but an exponent's and any exponent of three digits is checked first.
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
        if {[regexp {[^-+.0-9eE \t\r]} $line]} {
            fail "line $number holds a word that is not a decimal number"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            fail "line $number has [llength $words] fields, not $columns"
        }
        set large [regexp {[eE][-+]?[0-9]{3}} $line]
        foreach word $words {
            if {![string is double -strict $word] || ($large && abs($word) == Inf)} {
                fail "line $number: '$word' is not a finite number"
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
# moving mean
# ---------------------------------------------------------------------------
# Trapezoidal integral from the first sample to every sample.
proc running_integral {times values} {
    set total 0.0
    set integral [list 0.0]
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set step [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set total [expr {$total + 0.5 * ([lindex $values $i-1] + [lindex $values $i]) * $step}]
        lappend integral $total
    }
    return $integral
}

# Trailing mean over width at every sample, empty where the window starts
# before the record does.
proc moving_mean {times values width} {
    set integral [running_integral $times $values]
    set first [lindex $times 0]
    set count [llength $times]
    set means {}
    set trail 1
    for {set i 0} {$i < $count} {incr i} {
        set start [expr {[lindex $times $i] - $width}]
        if {$start < $first} {
            lappend means {}
            continue
        }
        while {[lindex $times $trail] < $start} { incr trail }
        set left_time [lindex $times $trail-1]
        set left_value [lindex $values $trail-1]
        set span [expr {[lindex $times $trail] - $left_time}]
        set gradient [expr {$span > 0 ? ([lindex $values $trail] - $left_value) / $span : 0.0}]
        set dt [expr {$start - $left_time}]
        set area [expr {[lindex $integral $trail-1] + $dt * ($left_value + 0.5 * $gradient * $dt)}]
        lappend means [expr {([lindex $integral $i] - $area) / $width}]
    }
    return $means
}

# First rise of the recovery flag after the time given.
proc recovery_start {record after} {
    set times [dict get $record time]
    set high [expr {0.5 * [tcl::mathfunc::max {*}[dict get $record rec]]}]
    if {$high <= 0} { fail "the recovery flag never rises" }
    set t0 [first_rise $times [dict get $record rec] $high $after]
    if {$t0 eq ""} { fail "recovery never starts" }
    return $t0
}

# Roots of curve u^2 + slope u + constant in [0, 1], by the stable formula.
proc unit_roots {curve slope constant} {
    if {$curve == 0} {
        if {$slope == 0} { return {} }
        set roots [list [expr {-$constant / $slope}]]
    } else {
        set discriminant [expr {$slope * $slope - 4.0 * $curve * $constant}]
        if {$discriminant < 0} { return {} }
        set q [expr {-0.5 * ($slope + ($slope < 0 ? -1.0 : 1.0) * sqrt($discriminant))}]
        set roots [list [expr {$q / $curve}]]
        if {$q != 0} { lappend roots [expr {$constant / $q}] }
    }
    set inside {}
    foreach u $roots {
        if {$u >= 0 && $u <= 1} { lappend inside $u }
    }
    return $inside
}

# Trailing mean over width, less reference, from after to the record's end.
# Returns its largest magnitude over [from, to] as kick, and as quiet the time
# from which it stays within band (empty when it ends outside). The walk breaks
# wherever either end of the window meets a sample, so between breaks the
# record is linear under both ends and the mean is exactly
# e0 + slope u + curve u^2 for u from 0 to 1. Each sample is passed twice, once
# by either end, so the walk is linear in the record length.
proc moving_mean_figures {times values width reference band after from to} {
    set count [llength $times]
    set stop [lindex $times end]
    if {$after - $width < [lindex $times 0] || $to > $stop || $from < $after || $to <= $from} {
        fail "moving mean from [format %.6g $after] s lies outside the record"
    }
    set integral [running_integral $times $values]

    # lead: first sample after the window's end; trail: first after its start
    set lead 1
    while {[lindex $times $lead] <= $after} { incr lead }
    set trail 1
    while {[lindex $times $trail] <= $after - $width} { incr trail }

    set kick 0.0
    set quiet $after
    set start $after
    set e0 {}
    while {$start < $stop} {
        set end [expr {min([lindex $times $lead], [lindex $times $trail] + $width)}]
        set span [expr {$end - $start}]

        # record values and integrals under both ends of the window
        set ends {}
        foreach index [list $lead $trail] shift [list 0.0 $width] {
            set left_time [lindex $times $index-1]
            set left_value [lindex $values $index-1]
            set gradient [expr {([lindex $values $index] - $left_value) / ([lindex $times $index] - $left_time)}]
            foreach at [list $start $end] {
                set dt [expr {$at - $shift - $left_time}]
                lappend ends [expr {$left_value + $gradient * $dt}] \
                    [expr {[lindex $integral $index-1] + $dt * ($left_value + 0.5 * $gradient * $dt)}]
            }
        }
        lassign $ends lead_start lead_area_start lead_end lead_area_end \
            trail_start trail_area_start trail_end trail_area_end

        if {$e0 eq ""} {
            set e0 [expr {($lead_area_start - $trail_area_start) / $width - $reference}]
        }
        set e1 [expr {($lead_area_end - $trail_area_end) / $width - $reference}]
        set slope [expr {($lead_start - $trail_start) * $span / $width}]
        set curve [expr {0.5 * (($lead_end - $trail_end) * $span / $width - $slope)}]

        # kick over the clipped piece, at its ends and any turning point
        set first [expr {max($start, $from)}]
        set last [expr {min($end, $to)}]
        if {$first <= $last} {
            set points [list [expr {($first - $start) / $span}] [expr {($last - $start) / $span}]]
            if {$curve != 0} {
                set turn [expr {-$slope / (2.0 * $curve)}]
                if {$turn > [lindex $points 0] && $turn < [lindex $points 1]} { lappend points $turn }
            }
            foreach u $points {
                set kick [expr {max($kick, abs($e0 + $slope * $u + $curve * $u * $u))}]
            }
        }

        # quiet time: the piece's end, or its last crossing of the band
        if {abs($e1) > $band} {
            set quiet $end
        } else {
            foreach level [list $band [expr {-$band}]] {
                foreach u [unit_roots $curve $slope [expr {$e0 - $level}]] {
                    set quiet [expr {max($quiet, $start + $u * $span)}]
                }
            }
        }

        set e0 $e1
        set start $end
        while {$lead < $count - 1 && [lindex $times $lead] <= $start} { incr lead }
        while {[lindex $times $trail] + $width <= $start} { incr trail }
    }
    if {abs($e0) > $band} { set quiet {} }
    return [dict create kick $kick quiet $quiet]
}

# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
# Columns: diff = V(WE) - V(RE), vc = double-layer voltage, rec = recovery flag,
# trip = TRIP output, busy = BUSY output.
proc main {argv} {
    set period 10e-6
    set band 10e-3
    set width 1e-6
    set quiet_band 1e-3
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
        if {![string is double -strict $value] || [regexp -nocase {[a-df-z]} $value]
            || $value <= 0 || $value == Inf} {
            fail "-$name takes a positive number"
        }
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

    # period means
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

    # switching kicks as a recording front end sees them
    set figures [moving_mean_figures $times $diff $width $pre $quiet_band $t0 \
        [expr {$end - $period}] $end]
    puts [format "kick_600_mv = %.6g" [expr {1e3 * [dict get $figures kick]}]]

    # times after t0
    report_time t_trip_us [first_rise $times [dict get $record trip] $high $t0] $t0 \
        "TRIP never rose after recovery started"
    report_time t10_us [settled_from $times [dict get $record vc] $band $t0] $t0 \
        "the double-layer voltage ends outside the band"
    report_time quiet_1mv_us [dict get $figures quiet] $t0 \
        "the 1 us mean of WE - RE ends more than 1 mV from its pre-pulse value"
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

# run as a script; the model bench sources the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main $argv
}
