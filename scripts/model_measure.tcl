# ============================================================================
# model_measure.tcl    figures of the model bench from its records
# ============================================================================
# Each procedure raises an error on a missing, short or garbled input, so the
# model bench stops instead of printing a figure it did not measure.
package require Tcl 8.6

proc finite {word} {
    return [expr {[string is double -strict $word] && ![regexp -nocase {[a-df-z]} $word]
                  && abs($word) != Inf}]
}

# ---------------------------------------------------------------------------
# figures printed by a block run
# ---------------------------------------------------------------------------
# Every name must be printed exactly once as "name = number".
proc figures_from_log {text names} {
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\[ \t\]*[string map {. \\.} $name]\[ \t\]*=\[ \t\]*(\\S+)\[ \t\r\]*$" $text]
        if {[llength $found] == 0} { error "the block run printed no $name" }
        if {[llength $found] > 2} { error "the block run printed $name more than once" }
        set value [lindex $found 1]
        if {![finite $value]} { error "$name = $value is not a finite number" }
        dict set figures $name $value
    }
    return $figures
}

# ---------------------------------------------------------------------------
# straight-line fit
# ---------------------------------------------------------------------------
# Least-squares slope of y against x over the points with x in [from, to].
proc slope_fit {xs ys from to} {
    if {[llength $xs] != [llength $ys]} { error "the sweep has [llength $xs] x and [llength $ys] y values" }
    set n 0
    set inside {}
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        if {![finite $x] || ![finite $y]} { error "the sweep holds '$x $y', not two finite numbers" }
        if {$x < $from || $x > $to} continue
        lappend inside $x
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 3} { error "only $n sweep points lie in [format %g $from] to [format %g $to]" }
    if {[llength [lsort -unique -real $inside]] < 2} { error "the sweep points in the fit all have one x" }
    set spread [expr {$n * $sxx - $sx * $sx}]
    return [expr {($n * $sxy - $sx * $sy) / $spread}]
}

# The clamp OTA from its input sweep with OUT held at VCM: first-stage gain
# A1 = dV(x)/dV_in and G = dI_sink/dV_in within +-window of balance, output
# transconductance gm2 = G / A1, and the current limits at the sweep's ends.
proc ota_fit {inputs xs sinks window} {
    if {[llength $inputs] < 10} { error "the OTA sweep holds [llength $inputs] points" }
    set a1 [slope_fit $inputs $xs [expr {-$window}] $window]
    set g [slope_fit $inputs $sinks [expr {-$window}] $window]
    if {$a1 <= 0 || $g <= 0} { error "the OTA sweep falls where it should rise (A1 $a1, G $g)" }
    set low [tcl::mathfunc::min {*}$sinks]
    set high [tcl::mathfunc::max {*}$sinks]
    if {$low >= 0 || $high <= 0} { error "the OTA sweep does not reach both a source and a sink limit" }
    return [dict create a1 $a1 g $g gm2 [expr {$g / $a1}] i_source [expr {-$low}] i_sink_max $high]
}

# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------
# Time after t0 (the first rise of the recovery flag) from which |V_C| stays
# within band, in seconds; an error when it ends outside the band.
proc settle_time {record band} {
    foreach name {time vc rec} {
        if {![dict exists $record $name]} { error "the record has no $name column" }
        foreach value [dict get $record $name] {
            if {![finite $value]} { error "the record's $name column holds '$value'" }
        }
    }
    set times [dict get $record time]
    set flag [dict get $record rec]
    if {[llength $flag] != [llength $times] || [llength [dict get $record vc]] != [llength $times]} {
        error "the record's columns differ in length"
    }
    if {[llength $times] < 2} { error "the record holds no waveform" }
    set high [expr {0.5 * [tcl::mathfunc::max {*}$flag]}]
    if {$high <= 0} { error "the recovery flag never rises" }
    set t0 [first_rise $times $flag $high [lindex $times 0]]
    if {$t0 eq ""} { error "recovery never starts" }
    set t [settled_from $times [dict get $record vc] $band $t0]
    if {$t eq ""} { error "V_C ends more than [format %g $band] V from zero" }
    return [expr {$t - $t0}]
}

# |model - transistors| / transistors, in percent.
proc agreement_pct {model transistors} {
    if {![finite $model] || ![finite $transistors] || $transistors <= 0} {
        error "no agreement from '$model' against '$transistors'"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# ---------------------------------------------------------------------------
# DC level over repeated pulses
# ---------------------------------------------------------------------------
# Lines "cycle V_C": V_C before each pulse and after the last one, cycles
# 0 to count in order. Returns the level after the last cycle and the largest
# |V_C| over the record.
proc level_figures {text count} {
    if {![string is integer -strict $count] || $count < 1} { error "no pulse count in '$count'" }
    set levels {}
    set expected 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is integer -strict [lindex $words 0]]
            || ![finite [lindex $words 1]]} {
            error "level line '$line' is not a cycle and a number"
        }
        if {[lindex $words 0] != $expected} { error "level of cycle $expected missing" }
        lappend levels [lindex $words 1]
        incr expected
    }
    if {$expected != $count + 1} { error "the level record holds [expr {$expected}] of [expr {$count + 1}] lines" }
    set largest 0.0
    foreach level $levels { set largest [expr {max($largest, abs($level))}] }
    return [dict create last [lindex $levels end] largest $largest]
}
