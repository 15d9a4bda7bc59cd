#!/usr/bin/env tclsh
# ============================================================================
# mutants.tcl    planted bugs that a test suite must catch
# ============================================================================
package require Tcl 8.6

set root    [file dirname [file dirname [file normalize [info script]]]]
set suite   [file join $root tests test_settle.tcl]
set script  [file join $root scripts settle.tcl]
set folder  tests/mutants
if {$argc == 3} {
    lassign $argv suite script folder
    set suite [file normalize $suite]
    set script [file normalize $script]
} elseif {$argc != 0} {
    puts "usage: mutants.tcl ?SUITE SCRIPT PATCHES?"
    exit 1
}
set patch_folder [file normalize [expr {$argc ? $folder : [file join $root $folder]}]]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    [file rootname [file tail $script]]-mutants-[pid]]

# The copy keeps the script's place in the tree, which the patches name.
set relative [file join scripts [file tail $script]]
set parts [file split $script]
set prefix [llength [file split $root]]
if {[file join {*}[lrange $parts 0 $prefix-1]] eq $root} {
    set relative [file join {*}[lrange $parts $prefix end]]
}

# Runs the suite on a copy of the script with the patch applied (none for
# the reference copy), and returns its status and its last line.
proc run_suite {patch} {
    set folder [file join $::work [file rootname [file tail [expr {$patch eq "" ? "reference" : $patch}]]]]
    set copy [file join $folder $::relative]
    file mkdir [file dirname $copy]
    file copy $::script $copy
    if {$patch ne ""} {
        if {[catch {exec patch --batch --silent -p1 -d $folder -i $patch 2>@1} message]} {
            return [list applies 0 status 1 summary "patch does not apply: $message"]
        }
    }
    set status [catch {exec tclsh $::suite $copy 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set summary [lindex [split [string trimright $output \n] \n] end]
    return [list applies 1 status $status summary $summary]
}

file mkdir $work
set caught 0
set missed {}

# reference copy
set result [run_suite {}]
if {[dict get $result status] != 0} {
    puts "mutants: the suite fails on the unpatched script ([dict get $result summary])"
    file delete -force $work
    exit 1
}
puts "reference: [dict get $result summary]"

# each planted bug
set patches [lsort [glob -nocomplain -directory $patch_folder *.patch]]
if {![llength $patches]} {
    puts "mutants: no patch under $folder"
    exit 1
}
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    set result [run_suite $patch]
    set summary [dict get $result summary]
    if {[dict get $result applies] && [dict get $result status] != 0
        && [regexp {^(\d+) passed, (\d+) failed$} $summary -> passed failed] && $failed > 0} {
        incr caught
        puts [format "%-28s caught   %s" $name $summary]
    } else {
        lappend missed $name
        puts [format "%-28s MISSED   %s" $name $summary]
    }
}

file delete -force $work
puts "mutants: $caught of [llength $patches] caught"
exit [expr {[llength $missed] > 0}]
