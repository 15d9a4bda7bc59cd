#!/usr/bin/env tclsh
# ============================================================================
# model.tcl    model bench: block runs, real-number model, transistor channel
# ============================================================================
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set. Every simulation works in SIGNOFF_DIR. With --no-channel
# the transistor channel is left out.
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

set with_channel 1
foreach word $argv {
    if {$word ne "--no-channel"} { stop "unknown option $word" }
    set with_channel 0
}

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

# Each entry of settings replaces the value of the deck's own .param line.
proc write_deck {name deck {settings {}}} {
    set text [deck_text [file join $::root benches $deck]]
    dict for {parameter value} $settings {
        set pattern "(?mi)^(\[ \t\]*\\.param\[ \t\]+$parameter\[ \t\]*=).*\$"
        if {[regsub -all $pattern $text "\\1 $value" text] != 1} {
            stop "$deck does not set $parameter exactly once"
        }
    }
    set title [string range $text 0 [string first "\n" $text]]
    set body [string range $text [string length $title] end]
    set run [file join $::dir $name.sp]
    set channel [open $run w]
    puts -nonewline $channel "$title.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n$body"
    close $channel
    return $run
}

# Starts ngspice on a deck in the background; finish_deck waits for it.
proc start_deck {name deck {settings {}}} {
    set run [write_deck $name $deck $settings]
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

proc run_deck {name deck {settings {}}} {
    return [finish_deck $name [start_deck $name $deck $settings]]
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
    if {[regexp -nocase {warning} $message]} { stop "iverilog warned on the model: $message" }
}

# Runs the model with the parameters and output files given. The model must
# report every parameter back as it was passed, and nothing else.
proc run_model {name parameters files} {
    set words {}
    dict for {parameter value} $parameters { lappend words +$parameter=$value }
    dict for {option path} $files { lappend words +$option=$path }
    if {[catch {exec vvp -n [file join $::dir kpc_model.vvp] {*}$words} output]} {
        stop "the model run $name failed: $output"
    }
    if {[catch {parameter_check $parameters $output} message]} {
        stop "the model run $name: $message"
    }
    return $output
}

proc read_text {path} {
    if {![file readable $path]} { stop "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# block runs
# ---------------------------------------------------------------------------
# The transistor channel is the longest run, so it starts first.
if {$with_channel} { set channel_run [start_deck channel model_channel.sp] }

if {[catch {
    # the transistor channel's own sequence and threshold
    set channel_deck [read_text [file join $root benches model_channel.sp]]
    set setup_deck [read_text [file join $root benches channel_setup.inc]]
    set sequence [dict create]
    foreach name {mode code nstim ngap nrec} {
        dict set sequence $name [deck_parameter $channel_deck $name]
    }
    set v_tr [deck_parameter $setup_deck vtr_v]

    set ota [figures_from_log [run_deck ota ota_offset.sp] {offset_mv g_ms}]
    set sweep [read_record [file join $dir ota_gain.dat] {x isink}]
    set fit [ota_fit [dict get $sweep time] [dict get $sweep x] [dict get $sweep isink] 2e-3]
    # the clamp offset is the sampled clamp's settled held error
    set loop [figures_from_log [run_deck loop loop.sp {settle 1}] {held_settled_mv}]
    set switches [figures_from_log [run_deck switches switches.sp] {r_nd_ohm r_recm_ohm r_idle_ohm r_reg_ohm}]
    set idac [figures_from_log [run_deck idac idac_code.sp [list code [dict get $sequence code]]] {i_code_ua}]
    set comparator [figures_from_log [run_deck comp comp_trip.sp] {offset_mv}]
    set phases [figures_from_log [run_deck clkgen clkgen.sp] {strobe_ns drive_ns lin_ns lost_us}]
} message]} {
    stop $message
}

set parameters [dict create \
    v_tr       $v_tr \
    v_os_ota   [expr {1e-3 * [dict get $loop held_settled_mv]}] \
    gm2        [dict get $fit gm2] \
    a1         [dict get $fit a1] \
    i_source   [dict get $fit i_source] \
    i_sink_max [dict get $fit i_sink_max] \
    r_nd       [dict get $switches r_nd_ohm] \
    r_recm     [dict get $switches r_recm_ohm] \
    r_idle     [dict get $switches r_idle_ohm] \
    r_reg      [dict get $switches r_reg_ohm] \
    i_lsb      [expr {1e-6 * [dict get $idac i_code_ua] / double([dict get $sequence code])}] \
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
puts [format "ota_offset_mv = %.6g" [dict get $ota offset_mv]]
puts [format "v_os_ota_mv = %.6g" [dict get $loop held_settled_mv]]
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
set cycles 500
set active [dict merge $parameters $sequence {cycles 1 after_t0 700}]
set passive [dict merge $active {mode 2 nrec 127 after_t0 1500}]
set repeated [dict merge $active [list cycles $cycles]]
run_model active $active [list record [file join $dir model_active.dat]]
run_model passive $passive [list record [file join $dir model_passive.dat]]
run_model levels $repeated [list levels [file join $dir model_levels.dat]]

if {[catch {
    set active [read_record [file join $dir model_active.dat] {vc diff rec trip}]
    set passive [read_record [file join $dir model_passive.dat] {vc diff rec trip}]
    set t10_model [settle_time $active 10e-3]
    set times {}
    foreach band {20e-3 10e-3 1e-3} {
        lappend times [settle_time $active $band] [settle_time $passive $band]
    }
    set drive [slew_drive $active]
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
puts [format "slew_drive_v = %.6g" $drive]
puts [format "dc_level_500_mv = %.6g" [expr {1e3 * [dict get $levels last]}]]
puts [format "dc_excursion_500_mv = %.6g" [expr {1e3 * [dict get $levels largest]}]]
if {!$with_channel} { exit 0 }

# ---------------------------------------------------------------------------
# transistors and agreement
# ---------------------------------------------------------------------------
# The residuals of both at the end of the transistor record are printed side
# by side for reading; no row judges them.
finish_deck channel $channel_run
if {[catch {
    set transistors [read_record [file join $dir model_channel.dat] {vc rec}]
    set t10_channel [settle_time $transistors 10e-3]
    set error_pct [agreement_pct $t10_model $t10_channel]
    set after [expr {[lindex [dict get $transistors time] end] - [record_start $transistors {vc}]}]
    set residual_channel [vc_after $transistors $after]
    set residual_model [vc_after $active $after]
} message]} {
    stop $message
}
puts [format "t10_model_us = %.6g" [expr {1e6 * $t10_model}]]
puts [format "t10_channel_us = %.6g" [expr {1e6 * $t10_channel}]]
puts [format "t10_err_pct = %.6g" $error_pct]
puts [format "residual_after_us = %.6g" [expr {1e6 * $after}]]
puts [format "residual_model_mv = %.6g" [expr {1e3 * $residual_model}]]
puts [format "residual_channel_mv = %.6g" [expr {1e3 * $residual_channel}]]
