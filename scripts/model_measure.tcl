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

# ---------------------------------------------------------------------------
# parameters that the model used
# ---------------------------------------------------------------------------
# The model prints "used NAME = VALUE" for every parameter after reading its
# plusargs. Every passed value must be a finite number that comes back
# exactly, and every printed name must have been passed, because a parameter
# that is misspelt, left out or unreadable leaves the model on its default
# with nothing else to show for it. Any warning or error line fails too.
proc parameter_check {passed output} {
    if {[dict size $passed] == 0} { error "no parameters were passed to the model" }
    foreach line [split $output "\n"] {
        if {[regexp -nocase {\m(warning|error)} $line]} {
            error "the model printed: [string trim $line]"
        }
    }

    set used [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^\s*used\M} $line]} continue
        if {![regexp {^\s*used\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "unreadable parameter line '[string trim $line]'"
        }
        if {[dict exists $used $name]} { error "the model printed $name more than once" }
        dict set used $name $value
    }

    dict for {name value} $passed {
        if {![finite $value]} { error "$name = '$value' passed to the model is not a finite number" }
        if {![dict exists $used $name]} { error "the model did not use $name = $value" }
        set printed [dict get $used $name]
        if {![finite $printed] || [scan $printed %g] != [scan $value %g]} {
            error "the model used $name = $printed, not the $value passed"
        }
    }
    dict for {name value} $used {
        if {![dict exists $passed $name]} { error "$name was not passed; the model ran on its default $value" }
    }
    return $used
}

# ---------------------------------------------------------------------------
# deck parameters
# ---------------------------------------------------------------------------
# The value of ".param NAME = VALUE", which the deck must set exactly once.
proc deck_parameter {text name} {
    set found [regexp -all -inline -line -nocase "^\[ \t\]*\\.param\[ \t\]+$name\[ \t\]*=\[ \t\]*(\\S+)\[ \t\r\]*$" $text]
    if {[llength $found] == 0} { error "the deck sets no $name" }
    if {[llength $found] > 2} { error "the deck sets $name more than once" }
    set value [lindex $found 1]
    if {![finite $value]} { error "$name = $value in the deck is not a finite number" }
    return $value
}

# ---------------------------------------------------------------------------
# slewing drive and residual
# ---------------------------------------------------------------------------
# Checks that the record holds the columns named, finite and of one length,
# and returns t0, the first rise of the recovery flag.
proc record_start {record names} {
    foreach name [concat time rec $names] {
        if {![dict exists $record $name]} { error "the record has no $name column" }
        foreach value [dict get $record $name] {
            if {![finite $value]} { error "the record's $name column holds '$value'" }
        }
        if {[llength [dict get $record $name]] != [llength [dict get $record time]]} {
            error "the record's columns differ in length"
        }
    }
    set times [dict get $record time]
    if {[llength $times] < 2} { error "the record holds no waveform" }
    set flag [dict get $record rec]
    set high [expr {0.5 * [tcl::mathfunc::max {*}$flag]}]
    if {$high <= 0} { error "the recovery flag never rises" }
    set t0 [first_rise $times $flag $high [lindex $times 0]]
    if {$t0 eq ""} { error "recovery never starts" }
    return $t0
}

# Largest reverse voltage across the electrodes, -min(WE - RE), over the
# samples from t0 to the first rise of TRIP after it, in V.
proc slew_drive {record} {
    set t0 [record_start $record {diff trip}]
    set times [dict get $record time]
    set trip [dict get $record trip]
    set high [expr {0.5 * [tcl::mathfunc::max {*}$trip]}]
    if {$high <= 0} { error "TRIP never rises" }
    set t_trip [first_rise $times $trip $high $t0]
    if {$t_trip eq ""} { error "TRIP never rises after recovery starts" }
    set lowest {}
    foreach t $times value [dict get $record diff] {
        if {$t < $t0 || $t > $t_trip} continue
        if {$lowest eq "" || $value < $lowest} { set lowest $value }
    }
    if {$lowest eq ""} { error "no sample lies between t0 and TRIP" }
    return [expr {-$lowest}]
}

# V_C the given time after t0, linear between samples; an error when the
# record ends before it.
proc vc_after {record after} {
    if {![finite $after] || $after < 0} { error "no time after t0 in '$after'" }
    set t0 [record_start $record {vc}]
    set t [expr {$t0 + $after}]
    set times [dict get $record time]
    set values [dict get $record vc]
    if {$t > [lindex $times end]} { error "the record ends before [format %g $after] s after t0" }
    set last [expr {[llength $times] - 1}]
    for {set i 1} {$i < $last && [lindex $times $i] < $t} {incr i} {}
    set t1 [lindex $times $i]
    set v1 [lindex $values $i]
    set t_before [lindex $times $i-1]
    set v_before [lindex $values $i-1]
    if {$t1 == $t_before} { return $v1 }
    return [expr {$v_before + ($v1 - $v_before) * ($t - $t_before) / ($t1 - $t_before)}]
}
