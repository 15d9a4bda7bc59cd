#!/usr/bin/env tclsh
# ============================================================================
# mutants.tcl    planted sequencer slips that make seq must catch
# ============================================================================
package require Tcl 8.6

set root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set folder  tests/mutants_rtl
if {$argc == 1} {
    set folder [lindex $argv 0]
} elseif {$argc != 0} {
    puts "usage: mutants.tcl ?PATCHES?"
    exit 1
}
set patch_folder [file normalize [file join $root $folder]]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    kpc_seq-mutants-[pid]]
set figures {unknown_outputs reset_failures pulse_failures failures}

# Runs make seq on a copy of the RTL with the patch applied (none for the
# reference copy), and returns whether it ran, its figures and the first
# failed check.
proc run_seq {patch} {
    set name [expr {$patch eq "" ? "reference" : [file rootname [file tail $patch]]}]
    set folder [file join $::work $name]
    file mkdir [file join $folder rtl]
    file copy [file join $::root rtl kpc_seq.sv] [file join $folder rtl kpc_seq.sv]
    if {$patch ne ""} {
        if {[catch {exec patch --batch --silent -p1 -d $folder -i $patch 2>@1} message]} {
            return [list ran 0 summary "patch does not apply: $message"]
        }
    }
    set status [catch {
        exec make -s -C $::root seq SEQ_RTL=[file join $folder rtl kpc_seq.sv] \
            SEQ_BUILD=[file join $folder build] 2>@1
    } output]
    if {$status} {
        return [list ran 0 summary "make seq failed: [lindex [split [string trim $output] \n] end]"]
    }

    set values {}
    foreach figure $::figures {
        set found [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
        if {[llength $found] != 2} {
            return [list ran 0 summary "no single $figure figure"]
        }
        dict set values $figure [lindex $found 1]
    }
    set first ""
    regexp -line {^FAIL (.*)$} $output -> first
    return [list ran 1 values $values first $first]
}

proc nonzero {values} {
    set named {}
    dict for {figure value} $values {
        if {$value != 0} {
            lappend named "$figure $value"
        }
    }
    return [join $named ", "]
}

file mkdir $work
set caught 0
set missed {}

# reference copy
set result [run_seq {}]
if {![dict get $result ran] || [nonzero [dict get $result values]] ne ""} {
    set why [expr {[dict get $result ran] ? [nonzero [dict get $result values]] : [dict get $result summary]}]
    puts "mutants: make seq fails on the unpatched RTL ($why)"
    file delete -force $work
    exit 1
}
puts "reference: every figure 0"

# each planted slip
set patches [lsort [glob -nocomplain -directory $patch_folder *.patch]]
if {![llength $patches]} {
    puts "mutants: no patch under $folder"
    exit 1
}
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    set result [run_seq $patch]
    if {![dict get $result ran]} {
        lappend missed $name
        puts [format "%-24s MISSED   %s" $name [dict get $result summary]]
        continue
    }
    set named [nonzero [dict get $result values]]
    if {$named ne ""} {
        incr caught
        puts [format "%-24s caught   %s" $name $named]
        puts [format "%-24s          first: %s" "" [dict get $result first]]
    } else {
        lappend missed $name
        puts [format "%-24s MISSED   every figure 0" $name]
    }
}

file delete -force $work
puts "mutants: $caught of [llength $patches] caught"
exit [expr {[llength $missed] > 0}]
