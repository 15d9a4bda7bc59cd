#!/usr/bin/env tclsh
# ============================================================================
# test_bench_measures.tcl    known-answer tests of the benches' measures
# ============================================================================
package require Tcl 8.6

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bench-measures-[pid]]

# measure file of each bench
set measures {
    latch_offset latch_offset_measure.inc
    idac_lin     idac_lin_measure.inc
    loop         loop_measure.inc
    loop_margin  loop_margin_measure.inc
    stopclk      stopclk_measure.inc
    clkgen       clkgen_measure.inc
    comp_stress  comp_stress_measure.inc
    powerup      powerup_measure.inc
}

# A measure file named on the command line (a planted copy) is tested alone.
set selected {}
if {$argc == 1} {
    set copy [file normalize [lindex $argv 0]]
    dict for {bench file} $measures {
        if {[file tail $copy] eq $file} {
            set selected $bench
            dict set measures $bench $copy
        }
    }
    if {$selected eq ""} {
        puts "test_bench_measures: no bench measures with [file tail $copy]"
        exit 1
    }
} elseif {$argc != 0} {
    puts "usage: test_bench_measures.tcl ?MEASURE_FILE?"
    exit 1
} else {
    dict for {bench file} $measures {
        dict set measures $bench [file join $root benches $file]
        lappend selected $bench
    }
}
if {[auto_execok ngspice] eq ""} {
    puts "test_bench_measures: ngspice is not on the path"
    exit 1
}
file mkdir $work

source [file join $root tests checks.tcl]

# ---------------------------------------------------------------------------
# runner
# ---------------------------------------------------------------------------
# Each case deck includes its bench's measure file from benches/. The copy
# run here includes the file under test instead, by its full path.
proc run_case {bench name} {
    set path [file join $::cases $name.sp]
    if {![file readable $path]} { error "no case deck $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set measure [dict get $::measures $bench]
    set pattern "(?m)^\\.include \[^\\n\]*/[file tail $measure]\$"
    if {[regsub -all $pattern $text ".include $measure" text] != 1} {
        error "$name.sp does not include [file tail $measure] once"
    }
    set deck [file join $::work $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # Included stimulus files are found beside the original deck.
    foreach include [glob -nocomplain -directory $::cases *.inc] {
        file copy -force $include $::work
    }
    # ngspice writes its records (wrdata) into the folder where it runs
    set status 0
    set here [pwd]
    cd $::work
    set failed [catch {exec ngspice -b $deck 2>@1} output options]
    cd $here
    if {$failed} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set status [lindex $code 2] }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} { dict set figures $figure $value }
    }
    return [list $status $figures $output]
}

proc figure {figures name} {
    if {[dict exists $figures $name]} { return [dict get $figures $name] }
    return missing
}

# A refusal is the measure's own error line and a non-zero exit, with none
# of the bench's figures printed.
proc refused {bench status figures output names} {
    if {$status == 0 || ![regexp -line "^Error: $bench: " $output]} { return 0 }
    foreach name $names {
        if {[dict exists $figures $name]} { return 0 }
    }
    return 1
}

# ---------------------------------------------------------------------------
# latch_offset: trip point and decision time of the search
# ---------------------------------------------------------------------------
# Decision times of the runs in order, from the log of their measures.
proc decision_times {output} {
    set latched [regexp -all -inline -line {^tl\s+=\s+(\S+)} $output]
    set won [regexp -all -inline -line {^tw\s+=\s+(\S+)} $output]
    set times {}
    foreach {- tl} $latched {- tw} $won {
        lappend times [expr {1e9 * ($tw - $tl)}]
    }
    return $times
}

# The model decides after tau ln(0.5 V / |x - x0|) with tau = 2 ns. The
# decision time is the larger of the two runs 1 mV either side of the first
# estimate, the third and second last, which lie 0.5 to 1.5 mV from x0. The
# last run lands on x0 itself, where the search keeps its estimate 0.2 % of
# the bracket inside it, about 2 uV off.
proc test_latch_offset {} {
    set names {offset_mv t_decide_ns search_runs}
    set lowest [expr {2 * log(0.5 / 1.5e-3)}]
    set highest [expr {2 * log(0.5 / 0.5e-3)}]

    # Below x0 = 1.3 mV the run nearer x0 decides slower, above 0.7 mV the
    # other way round. The negative case brackets x0 at -6 and -2 mV.
    foreach {name offset slower} {
        latch_offset_positive      1.3 below
        latch_offset_above_slower  0.7 above
        latch_offset_negative     -2.7 below
    } {
        lassign [run_case latch_offset $name] status figures output
        set times [decision_times $output]
        check ${name}_runs {$status == 0 && [figure $figures search_runs] == [llength $times]}
        check ${name}_offset {[near [figure $figures offset_mv] $offset 0.005]}
        lassign [lrange $times end-2 end-1] below above
        check ${name}_slower_$slower {[set $slower] == max($below, $above) && abs($below - $above) > 0.05}
        check ${name}_decision {[near [figure $figures t_decide_ns] [expr {max($below, $above)}] 0.002]}
        check ${name}_decision_range {[figure $figures t_decide_ns] > $lowest
            && [figure $figures t_decide_ns] < $highest}
    }

    foreach name {latch_offset_no_latch latch_offset_missing} {
        lassign [run_case latch_offset $name] status figures output
        check ${name}_fails {[refused latch_offset $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# idac_lin: DNL and INL on the end-point line
# ---------------------------------------------------------------------------
# A step of s LSB from code m on moves the end-point LSB by s / 63, so the
# step's DNL is 62 s / (63 + s) in the new LSB for m = 63, and
# 1 - (1 + s) / (1 + s / 63) in size for m = 1.
proc test_idac_lin {} {
    set names {dnl_lsb inl_lsb lsb_ua zero_ua}

    lassign [run_case idac_lin idac_ideal] status figures
    check idac_ideal_runs {$status == 0}
    check idac_ideal_dnl {[near [figure $figures dnl_lsb] 0 1e-6]}
    check idac_ideal_inl {[near [figure $figures inl_lsb] 0 1e-6]}
    check idac_ideal_lsb {[near [figure $figures lsb_ua] 10 1e-4]}
    check idac_ideal_zero {[near [figure $figures zero_ua] 0.5 1e-5]}

    # worst DNL negative, at the first step; worst INL negative, at code 1
    set s -0.45
    set expected [expr {1 - (1 + $s) / (1 + $s / 63)}]
    lassign [run_case idac_lin idac_step_first] status figures
    check idac_step_first_dnl {[near [figure $figures dnl_lsb] $expected 1e-5]}
    check idac_step_first_inl {[near [figure $figures inl_lsb] $expected 1e-5]}
    check idac_step_first_lsb {[near [figure $figures lsb_ua] [expr {10 * (1 + $s / 63)}] 1e-4]}

    # worst DNL positive, at the last step; worst INL negative, at code 62
    set s 0.5
    set expected [expr {62 * $s / (63 + $s)}]
    lassign [run_case idac_lin idac_step_last] status figures
    check idac_step_last_dnl {[near [figure $figures dnl_lsb] $expected 1e-5]}
    check idac_step_last_inl {[near [figure $figures inl_lsb] $expected 1e-5]}

    # A bow c k (63 - k) LSB peaks at 992 c in INL, and its steps
    # c (64 - 2 k) are largest at the ends, 62 c.
    set c [expr {0.3 / 992}]
    lassign [run_case idac_lin idac_bow] status figures
    check idac_bow_dnl {[near [figure $figures dnl_lsb] [expr {62 * $c}] 1e-5]}
    check idac_bow_inl {[near [figure $figures inl_lsb] 0.3 1e-5]}

    foreach name {idac_short idac_missing idac_nan idac_reversed} {
        lassign [run_case idac_lin $name] status figures output
        check ${name}_fails {[refused idac_lin $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# loop: sampled clamp pole
# ---------------------------------------------------------------------------
proc test_loop {} {
    set names {clamp_pole held_mv}

    lassign [run_case loop loop_decay] status figures
    check loop_decay_runs {$status == 0}
    check loop_decay_pole {[near [figure $figures clamp_pole] 0.3 1e-5]}
    check loop_decay_held {[near [figure $figures held_mv] [expr {0.5 + 20 * 0.3**4}] 1e-5]}

    # negative error and pole, about another common mode
    lassign [run_case loop loop_ringing] status figures
    check loop_ringing_runs {$status == 0}
    check loop_ringing_pole {[near [figure $figures clamp_pole] -0.5 1e-5]}
    check loop_ringing_held {[near [figure $figures held_mv] [expr {-0.2 - 12 * 0.5**4}] 1e-5]}

    lassign [run_case loop loop_flat] status figures output
    check loop_flat_fails {[refused loop $status $figures $output $names]}

    lassign [run_case loop loop_missing] status figures output
    check loop_missing_fails {[refused loop $status $figures $output $names]}
}

# ---------------------------------------------------------------------------
# loop_margin: phase margin at the unity crossing
# ---------------------------------------------------------------------------
# Two real poles at 1 / (2 pi 1 ms) and 1 / (2 pi 1 us) and a DC gain of
# 1000: the crossing is found by bisection and the margin is 180 degrees less
# both poles' phase. With the sign swapped the margin is 180 degrees less.
proc two_pole_loop {} {
    set pi [expr {acos(-1)}]
    set f1 [expr {1 / (2 * $pi * 1e-3)}]
    set f2 [expr {1 / (2 * $pi * 1e-6)}]
    set low 1.0
    set high 1e8
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set gain [expr {1000 / sqrt(1 + ($f / $f1)**2) / sqrt(1 + ($f / $f2)**2)}]
        if {$gain > 1} { set low $f } else { set high $f }
    }
    set margin [expr {180 - 180 / $pi * (atan($low / $f1) + atan($low / $f2))}]
    return [list $low $margin]
}

proc test_loop_margin {} {
    set names {pm_deg ugf_khz}
    lassign [two_pole_loop] unity margin

    lassign [run_case loop_margin loop_margin_two_pole] status figures
    check loop_margin_two_pole_runs {$status == 0}
    check loop_margin_two_pole_pm {[near [figure $figures pm_deg] $margin 0.01]}
    check loop_margin_two_pole_ugf {[near [figure $figures ugf_khz] [expr {$unity / 1e3}] 0.05]}

    lassign [run_case loop_margin loop_margin_inverted] status figures
    check loop_margin_inverted_runs {$status == 0}
    check loop_margin_inverted_pm {[near [figure $figures pm_deg] [expr {$margin - 180}] 0.01]}
    check loop_margin_inverted_ugf {[near [figure $figures ugf_khz] [expr {$unity / 1e3}] 0.05]}

    foreach name {loop_margin_no_crossing loop_margin_missing} {
        lassign [run_case loop_margin $name] status figures output
        check ${name}_fails {[refused loop_margin $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# stopclk: charge past balance
# ---------------------------------------------------------------------------
# 60 nF below V_C = 0 holds 60 nC a volt. Recovery starts at 170 us.
proc test_stopclk {} {
    set names {q_past_nc vc_left_mv lost_us}

    # the -200 mV dip before t0 must not count
    lassign [run_case stopclk stopclk_dip] status figures
    check stopclk_dip_runs {$status == 0}
    check stopclk_dip_charge {[near [figure $figures q_past_nc] 3.0 1e-4]}
    check stopclk_dip_left {[near [figure $figures vc_left_mv] 0.4 1e-4]}
    check stopclk_dip_lost {[near [figure $figures lost_us] 45.0 0.01]}

    foreach name {stopclk_deep_first stopclk_deep_last} {
        lassign [run_case stopclk $name] status figures
        check ${name}_charge {[near [figure $figures q_past_nc] 3.6 1e-4]}
        check ${name}_left {[near [figure $figures vc_left_mv] 0.2 1e-4]}
    }

    # a true zero, from a record that holds every vector
    lassign [run_case stopclk stopclk_balanced] status figures
    check stopclk_balanced_runs {$status == 0}
    check stopclk_balanced_charge {[figure $figures q_past_nc] == 0}
    check stopclk_balanced_left {[near [figure $figures vc_left_mv] 0.3 1e-4]}
    check stopclk_balanced_lost {[near [figure $figures lost_us] 90.0 0.01]}

    foreach name {stopclk_no_flag stopclk_missing} {
        lassign [run_case stopclk $name] status figures output
        check ${name}_fails {[refused stopclk $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# comp_stress: largest thin-device voltage against 1.32 V
# ---------------------------------------------------------------------------
# The cases run at VDD = 1.08 V and 1.32 V, where 1.1 VDD is not 1.32 V.
proc test_comp_stress {} {
    set names {stress_max_v stress_margin_mv top_min_v top_max_v}

    lassign [run_case comp_stress comp_stress_worst_first] status figures
    check comp_stress_worst_first_runs {$status == 0}
    check comp_stress_worst_first_max {[near [figure $figures stress_max_v] 1.25 1e-6]}
    check comp_stress_worst_first_margin {[near [figure $figures stress_margin_mv] 70.0 1e-3]}
    check comp_stress_worst_first_top_min {[near [figure $figures top_min_v] 0.05 1e-6]}
    check comp_stress_worst_first_top_max {[near [figure $figures top_max_v] 0.75 1e-6]}

    lassign [run_case comp_stress comp_stress_worst_last] status figures
    check comp_stress_worst_last_runs {$status == 0}
    check comp_stress_worst_last_max {[near [figure $figures stress_max_v] 1.38 1e-6]}
    check comp_stress_worst_last_margin {[near [figure $figures stress_margin_mv] -60.0 1e-3]}
    check comp_stress_worst_last_top_min {[near [figure $figures top_min_v] 0.2 1e-6]}
    check comp_stress_worst_last_top_max {[near [figure $figures top_max_v] 1.0 1e-6]}

    lassign [run_case comp_stress comp_stress_missing] status figures output
    check comp_stress_missing_fails {[refused comp_stress $status $figures $output $names]}
}

# ---------------------------------------------------------------------------
# clkgen: phase delays, least non-overlap and timer levels
# ---------------------------------------------------------------------------
# The phases follow CLK by known delays. The four gaps are S_2 on less S_S
# off, S_S on less ND off, S_LIN on less S_H off and S_H on less S_LIN off.
proc test_clkgen {} {
    set names {phis_ns s2_ns latch_ns strobe_ns drive_ns lin_ns nonoverlap_ns lost_us
        recharge_rise_pct recharge_fall_pct trip_pct lost_running_pct}
    set delays {phis_ns 60 latch_ns 355 strobe_ns 480 drive_ns 600 lin_ns 126}

    # gaps of 65, 64.6, 64 and 63.65 ns; the timer levels are 95, 90 and 60 %
    # of VDD, and CLKLOST rises 18.5 us after the last edge
    foreach {name s2 least} {clkgen_gap_last 125 63.65 clkgen_overlap_first 50 -10} {
        lassign [run_case clkgen $name] status figures
        check ${name}_runs {$status == 0}
        dict for {figure expected} [dict merge $delays [list s2_ns $s2]] {
            check ${name}_$figure {[near [figure $figures $figure] $expected 1e-3]}
        }
        check ${name}_nonoverlap {[near [figure $figures nonoverlap_ns] $least 1e-3]}
        check ${name}_lost {[near [figure $figures lost_us] 18.5 1e-4]}
        check ${name}_recharge_rise {[near [figure $figures recharge_rise_pct] 95 1e-3]}
        check ${name}_recharge_fall {[near [figure $figures recharge_fall_pct] 90 1e-3]}
        check ${name}_trip {[near [figure $figures trip_pct] 60 1e-3]}
        check ${name}_quiet {[near [figure $figures lost_running_pct] 0 1e-6]}
    }

    # CLKLOST pulses while CLK runs, once after its second rising edge and
    # once before its last edge; the 5 us pulse before that rise is outside
    foreach name {clkgen_lost_early clkgen_lost_late} {
        lassign [run_case clkgen $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_flag {[near [figure $figures lost_running_pct] 100 1e-3]}
        check ${name}_nonoverlap {[near [figure $figures nonoverlap_ns] 63.65 1e-3]}
        check ${name}_lost {[near [figure $figures lost_us] 18.5 1e-4]}
    }

    lassign [run_case clkgen clkgen_missing] status figures output
    check clkgen_missing_fails {[refused clkgen $status $figures $output $names]}
}

# ---------------------------------------------------------------------------
# powerup: gate drive while VDD is not good, charge into WE
# ---------------------------------------------------------------------------
# VDD ramps 0.12 V a microsecond from 61 us. The WE current flows from 40 us
# with 10 ns edges, so its charge in pC is iwe in uA times its flat top in us
# and 0.01 us more.
proc test_powerup {} {
    set names {vgood_v gate_max_v q_we_pc}

    lassign [run_case powerup powerup_nd_first] status figures
    check powerup_nd_first_runs {$status == 0}
    check powerup_nd_first_vgood {[near [figure $figures vgood_v] 0.6 1e-5]}
    check powerup_nd_first_gate {[near [figure $figures gate_max_v] 0.35 1e-5]}
    check powerup_nd_first_charge {[near [figure $figures q_we_pc] [expr {1.0 * (45 - 40 + 0.01)}] 1e-4]}

    lassign [run_case powerup powerup_onb_last] status figures
    check powerup_onb_last_runs {$status == 0}
    check powerup_onb_last_vgood {[near [figure $figures vgood_v] 0.84 1e-5]}
    check powerup_onb_last_gate {[near [figure $figures gate_max_v] 0.38 1e-5]}
    check powerup_onb_last_charge {[near [figure $figures q_we_pc] [expr {-0.3 * (50 - 40 + 0.01)}] 1e-4]}

    foreach name {powerup_no_clear powerup_missing} {
        lassign [run_case powerup $name] status figures output
        check ${name}_fails {[refused powerup $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# summary
# ---------------------------------------------------------------------------
foreach bench $selected {
    if {[llength [info procs test_$bench]]} {
        if {[catch {test_$bench} message]} {
            check ${bench}_suite_ran {0}
            puts "error: $message"
        }
    } else {
        check ${bench}_has_tests {0}
    }
}
file delete -force $work
puts "bench measures: [llength $misses] missed: $misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
