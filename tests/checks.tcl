# ============================================================================
# checks.tcl    pass and fail counting of the Tcl test suites
# ============================================================================
set passed 0
set failed 0
set misses {}

# A condition that raises an error (a figure not returned, a nan in
# arithmetic) counts as a miss, so the suite always reaches its summary.
proc check {name condition} {
    if {[catch {uplevel 1 [list expr $condition]} result]} {
        set result 0
        set condition "$condition (error: [lindex [split $::errorInfo \n] 0])"
    }
    if {$result} {
        incr ::passed
    } else {
        incr ::failed
        lappend ::misses $name
        puts "FAIL $name: $condition"
    }
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]
        || [catch {expr {abs($value - $expected) <= $tolerance}} inside]} {
        return 0
    }
    return $inside
}
