#!/usr/bin/env tclsh
# ============================================================================
# model.tcl    model bench: block runs, real-number model, transistor channel
# ============================================================================
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set. Every simulation works in SIGNOFF_DIR.
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here settle.tcl]
source [file join $here model_measure.tcl]

proc stop {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} { stop "$name is not set; the bench runs under signoff" }
}
set dir $env(SIGNOFF_DIR)

# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
# A bench deck with the corner's header and the cells under test after its
# title line. Relative includes are read in from the including file's folder,
# and $ROOT is the project's root, as signoff does for a deck bench.
proc deck_text {path} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set text ""
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> file] && [file pathtype $file] eq "relative"} {
            append text [deck_text [file join [file dirname $path] $file]]
        } else {
            append text [string map [list {$ROOT} $::root] $line] "\n"
        }
    }
    return $text
}

proc write_deck {name deck} {
    set text [deck_text [file join $::root benches $deck]]
    set title [string range $text 0 [string first "\n" $text]]
    set body [string range $text [string length $title] end]
    set run [file join $::dir $name.sp]
    set channel [open $run w]
    puts -nonewline $channel "$title.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n$body"
    close $channel
    return $run
}

# Starts ngspice on a deck in the background; finish_deck waits for it.
proc start_deck {name deck} {
    set run [write_deck $name $deck]
    return [open "|sh -c {cd \"\$1\" && exec ngspice -b \"\$2\" > \"\$3\" 2>&1} sh [list $::dir] [list $run] [list [file join $::dir $name.log]]" r]
}

proc finish_deck {name pipe} {
    read $pipe
    set failed [catch {close $pipe} message]
    set channel [open [file join $::dir $name.log] r]
    set log [read $channel]
    close $channel
    if {$failed} { stop "ngspice failed on $name ($message); see $name.log" }
    # A failed operating point falls back to a transient one and can leave
    # nodes unsettled, so it counts as a failed run.
    set broken {^\s*(error|fatal)\M|timestep too small|aborted|interrupted due to error|failed!|undefined parameter|cannot open|failed to load|message: .*mismatched|transient op started}
    if {[regexp -line -nocase "^.*($broken).*\$" $log line]} {
        stop "ngspice on $name printed: [string trim $line]"
    }
    return $log
}

proc run_deck {name deck} {
    return [finish_deck $name [start_deck $name $deck]]
}

# ---------------------------------------------------------------------------
# model runs
# ---------------------------------------------------------------------------
proc build_model {} {
    set sources [list model/kpc_model_bench.sv model/kpc_model.sv model/kpc_phases_model.sv \
                     model/kpc_electrode_model.sv rtl/kpc_seq.sv]
    set files {}
    foreach source $sources { lappend files [file join $::root $source] }
    if {[catch {exec iverilog -g2012 -o [file join $::dir kpc_model.vvp] {*}$files 2>@1} message]} {
        stop "iverilog failed on the model: $message"
    }
}

proc run_model {name args} {
    if {[catch {exec vvp -n [file join $::dir kpc_model.vvp] {*}$args} output]} {
        stop "the model run $name failed: $output"
    }
    if {[regexp -line {^Error.*$} $output line]} { stop "the model run $name printed: $line" }
    return $output
}

proc model_args {parameters} {
    set words {}
    dict for {name value} $parameters { lappend words +$name=$value }
    return $words
}

proc read_text {path} {
    if {![file readable $path]} { stop "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------
# The transistor channel is the longest run, so it starts first.
set channel_run [start_deck channel model_channel.sp]

if {[catch {
    set ota [figures_from_log [run_deck ota ota_offset.sp] {offset_mv g_ms}]
    set sweep [read_record [file join $dir ota_gain.dat] {x isink}]
    set fit [ota_fit [dict get $sweep time] [dict get $sweep x] [dict get $sweep isink] 2e-3]
    set switches [figures_from_log [run_deck switches switches.sp] {r_nd_ohm r_recm_ohm r_idle_ohm r_reg_ohm}]
    set idac [figures_from_log [run_deck idac idac_code.sp] {i_code_ua}]
    set comparator [figures_from_log [run_deck comp comp_trip.sp] {offset_mv}]
    set phases [figures_from_log [run_deck clkgen clkgen.sp] {strobe_ns drive_ns lin_ns lost_us}]
} message]} {
    stop $message
}

set parameters [dict create \
    v_os_ota   [expr {1e-3 * [dict get $ota offset_mv]}] \
    gm2        [dict get $fit gm2] \
    a1         [dict get $fit a1] \
    i_source   [dict get $fit i_source] \
    i_sink_max [dict get $fit i_sink_max] \
    r_nd       [dict get $switches r_nd_ohm] \
    r_recm     [dict get $switches r_recm_ohm] \
    r_idle     [dict get $switches r_idle_ohm] \
    r_reg      [dict get $switches r_reg_ohm] \
    i_lsb      [expr {1e-6 * [dict get $idac i_code_ua] / 13.0}] \
    v_os_latch [expr {1e-3 * [dict get $comparator offset_mv]}] \
    t_strobe   [dict get $phases strobe_ns] \
    t_drive    [dict get $phases drive_ns] \
    t_lin      [dict get $phases lin_ns] \
    t_lost     [expr {1e3 * [dict get $phases lost_us]}]]

puts [format "g_ms = %.6g" [expr {1e3 * [dict get $fit g]}]]
puts [format "gm2_us = %.6g" [expr {1e6 * [dict get $fit gm2]}]]
puts [format "a1_vv = %.6g" [dict get $fit a1]]
puts [format "i_source_ua = %.6g" [expr {1e6 * [dict get $fit i_source]}]]
puts [format "i_sink_max_ua = %.6g" [expr {1e6 * [dict get $fit i_sink_max]}]]
puts [format "v_os_ota_mv = %.6g" [dict get $ota offset_mv]]
puts [format "r_nd_ohm = %.6g" [dict get $switches r_nd_ohm]]
puts [format "r_recm_ohm = %.6g" [dict get $switches r_recm_ohm]]
puts [format "r_idle_ohm = %.6g" [dict get $switches r_idle_ohm]]
puts [format "r_reg_ohm = %.6g" [dict get $switches r_reg_ohm]]
puts [format "i_code_ua = %.6g" [dict get $idac i_code_ua]]
puts [format "v_os_latch_mv = %.6g" [dict get $comparator offset_mv]]
puts [format "t_strobe_ns = %.6g" [dict get $phases strobe_ns]]
puts [format "t_drive_ns = %.6g" [dict get $phases drive_ns]]
puts [format "t_lin_ns = %.6g" [dict get $phases lin_ns]]
puts [format "t_lost_us = %.6g" [dict get $phases lost_us]]

# ---------------------------------------------------------------------------
# model: one pulse, active and passive, and 500 pulses
# ---------------------------------------------------------------------------
build_model
set arguments [model_args $parameters]
run_model active {*}$arguments +record=[file join $dir model_active.dat] +after_t0=700
run_model passive {*}$arguments +passive +record=[file join $dir model_passive.dat] +after_t0=1500 +nrec=127
set cycles 500
run_model levels {*}$arguments +cycles=$cycles +levels=[file join $dir model_levels.dat]

if {[catch {
    set active [read_record [file join $dir model_active.dat] {vc diff rec trip}]
    set passive [read_record [file join $dir model_passive.dat] {vc diff rec trip}]
    set t10_model [settle_time $active 10e-3]
    set times {}
    foreach band {20e-3 10e-3 1e-3} {
        lappend times [settle_time $active $band] [settle_time $passive $band]
    }
    set levels [level_figures [read_text [file join $dir model_levels.dat]] $cycles]
} message]} {
    stop $message
}
lassign $times vtr_active vtr_passive t10_active t10_passive t1_active t1_passive
foreach {name value} [list t_vtr_active_us $vtr_active t_vtr_passive_us $vtr_passive \
                          t10_active_us $t10_active t10_passive_us $t10_passive \
                          t1_active_us $t1_active t1_passive_us $t1_passive] {
    puts [format "%s = %.6g" $name [expr {1e6 * $value}]]
}
puts [format "dc_level_500_mv = %.6g" [expr {1e3 * [dict get $levels last]}]]
puts [format "dc_excursion_500_mv = %.6g" [expr {1e3 * [dict get $levels largest]}]]

# ---------------------------------------------------------------------------
# transistors and agreement
# ---------------------------------------------------------------------------
finish_deck channel $channel_run
if {[catch {
    set transistors [read_record [file join $dir model_channel.dat] {vc rec}]
    set t10_channel [settle_time $transistors 10e-3]
    set error_pct [agreement_pct $t10_model $t10_channel]
} message]} {
    stop $message
}
puts [format "t10_model_us = %.6g" [expr {1e6 * $t10_model}]]
puts [format "t10_channel_us = %.6g" [expr {1e6 * $t10_channel}]]
puts [format "t10_err_pct = %.6g" $error_pct]
