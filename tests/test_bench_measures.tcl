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
    startup      startup_measure.inc
    idac_fs      idac_fs_measure.inc
    channel      channel_measure.inc
    shutdown     shutdown_measure.inc
    enlow        enlow_measure.inc
    pulses       pulses_measure.inc
    idac_wake    idac_wake_measure.inc
    ota_offset   ota_offset_measure.inc
    switches     switches_measure.inc
    stim_charge  stim_charge_measure.inc
    idle         idle_measure.inc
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

    # settled held error of the long run, the mean of periods 16 to 20
    lassign [run_case loop loop_decay] status figures
    check loop_short_not_settled {[figure $figures held_settled_mv] eq "missing"}
    set names {clamp_pole held_mv held_settled_mv}

    lassign [run_case loop loop_settled] status figures
    check loop_settled_runs {$status == 0}
    check loop_settled_pole {[near [figure $figures clamp_pole] 0.3 1e-5]}
    check loop_settled_held {[near [figure $figures held_mv] [expr {0.5 + 20 * 0.3**4}] 1e-5]}
    check loop_settled_mean {[near [figure $figures held_settled_mv] 0.502 1e-5]}

    lassign [run_case loop loop_settled_ringing] status figures
    check loop_settled_ringing_runs {$status == 0}
    check loop_settled_ringing_mean {[near [figure $figures held_settled_mv] -0.202 1e-5]}

    foreach name {loop_unsettled loop_drifting loop_settled_short loop_settle_missing} {
        lassign [run_case loop $name] status figures output
        check ${name}_fails {[refused loop $status $figures $output $names]}
    }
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
# startup: bias start-up time and VDD-good threshold
# ---------------------------------------------------------------------------
# Current a enters its 2 % band 2 us + 0.9 fall_a after EN, current b
# 0.98 rise_b after EN. VDDC is 0.02 V a microsecond past 15 us.
proc test_startup {} {
    set names {t_start_ramp_us t_start_late_us t_start_us ibias_ua vgood_v ls_flip_v clear_margin_mv}
    foreach {name ramp late ibias good flip} {
        startup_ramp_slower 4.7 0.98 5.7  0.7 0.86
        startup_late_slower 2.9 4.9  11.4 0.9 0.85
    } {
        lassign [run_case startup $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_ramp {[near [figure $figures t_start_ramp_us] $ramp 1e-4]}
        check ${name}_late {[near [figure $figures t_start_late_us] $late 1e-4]}
        check ${name}_worst {[near [figure $figures t_start_us] [expr {max($ramp, $late)}] 1e-4]}
        check ${name}_ibias {[near [figure $figures ibias_ua] $ibias 1e-5]}
        check ${name}_vgood {[near [figure $figures vgood_v] $good 1e-5]}
        check ${name}_flip {[near [figure $figures ls_flip_v] $flip 1e-5]}
        check ${name}_margin {[near [figure $figures clear_margin_mv] [expr {1000 * ($flip - $good)}] 1e-3]}
    }

    foreach name {startup_missing startup_no_current startup_no_clear} {
        lassign [run_case startup $name] status figures output
        check ${name}_fails {[refused startup $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# idac_fs: lowest and highest full scale over the range
# ---------------------------------------------------------------------------
# The current runs linearly in HOLD from i0 at -11 mV to i1 at 2.196 V, and
# IOUT is HOLD plus 10 ohm times the current, so each end is found exactly.
proc idac_fs_end {i0 i1 iout} {
    set slope [expr {($i1 - $i0) / 2.207}]
    set hold [expr {($iout - 10 * $i0 - 10 * $slope * 0.011) / (1 + 10 * $slope)}]
    return [expr {1e6 * ($i0 + $slope * ($hold + 0.011))}]
}

proc test_idac_fs {} {
    set names {fs_min_ua fs_max_ua fs_0v_ua fs_2v2_ua}
    foreach {name i0 i1} {idac_fs_rising 630e-6 660e-6 idac_fs_falling 660e-6 630e-6} {
        set low [idac_fs_end $i0 $i1 0]
        set high [idac_fs_end $i0 $i1 2.2]
        lassign [run_case idac_fs $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_0v {[near [figure $figures fs_0v_ua] $low 2e-3]}
        check ${name}_2v2 {[near [figure $figures fs_2v2_ua] $high 2e-3]}
        check ${name}_min {[near [figure $figures fs_min_ua] [expr {min($low, $high)}] 2e-3]}
        check ${name}_max {[near [figure $figures fs_max_ua] [expr {max($low, $high)}] 2e-3]}
    }

    foreach name {idac_fs_missing idac_fs_short} {
        lassign [run_case idac_fs $name] status figures output
        check ${name}_fails {[refused idac_fs $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# channel: recovery power and swing of node x
# ---------------------------------------------------------------------------
# VDDH at 3.3 V carries ih1 and ih2 for 300 us each from t0, VDD at 1.2 V
# carries il; the 10 ns edges at both ends of the window add under 1 nW.
proc test_channel {} {
    set names {p_recovery_uw x_min_v x_max_v}
    foreach {name ih1 ih2 il low high} {
        channel_power_step 60e-6 40e-6 10e-6 0.05  2.3
        channel_power_rise 30e-6 80e-6 25e-6 0.049 2.24
    } {
        set power [expr {1e6 * (3.3 * ($ih1 + $ih2) / 2 + 1.2 * $il)}]
        lassign [run_case channel $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_power {[near [figure $figures p_recovery_uw] $power 2e-3]}
        check ${name}_x_min {[near [figure $figures x_min_v] $low 1e-6]}
        check ${name}_x_max {[near [figure $figures x_max_v] $high 1e-6]}
    }

    foreach name {channel_power_missing channel_power_short} {
        lassign [run_case channel $name] status figures output
        check ${name}_fails {[refused channel $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# shutdown: supply current with EN low
# ---------------------------------------------------------------------------
proc test_shutdown {} {
    set names {i_off_ua i_off_vddh_ua i_off_vdd_ua}
    foreach {name high low} {shutdown_leak 0.3 0.08 shutdown_reverse 1.5 -0.02} {
        lassign [run_case shutdown $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_total {[near [figure $figures i_off_ua] [expr {$high + $low}] 1e-6]}
        check ${name}_vddh {[near [figure $figures i_off_vddh_ua] $high 1e-6]}
        check ${name}_vdd {[near [figure $figures i_off_vdd_ua] $low 1e-6]}
    }

    foreach name {shutdown_missing shutdown_short} {
        lassign [run_case shutdown $name] status figures output
        check ${name}_fails {[refused shutdown $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# enlow: electrode and OFF switches after EN falls
# ---------------------------------------------------------------------------
# Recovery starts at 170 us. V_C rests at vend from 400 us on.
proc test_enlow {} {
    set names {en_after_t0_us vc_en_mv sidle_v srecm_v vc_left_mv}
    foreach {name after vc_en sidle srecm left} {
        enlow_discharged   30 120 3.3  3.28 0.24
        enlow_past_balance 40 90  3.25 3.3  0.4
    } {
        lassign [run_case enlow $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_after {[near [figure $figures en_after_t0_us] $after 1e-4]}
        check ${name}_vc_en {[near [figure $figures vc_en_mv] $vc_en 1e-3]}
        check ${name}_sidle {[near [figure $figures sidle_v] $sidle 1e-6]}
        check ${name}_srecm {[near [figure $figures srecm_v] $srecm 1e-6]}
        check ${name}_left {[near [figure $figures vc_left_mv] $left 1e-5]}
    }

    foreach name {enlow_before_recovery enlow_missing enlow_no_time} {
        lassign [run_case enlow $name] status figures output
        check ${name}_fails {[refused enlow $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# pulses: trip times of two pulses in a row
# ---------------------------------------------------------------------------
proc test_pulses {} {
    set names {t_trip_1_us t_trip_2_us trip_delta_us}
    foreach {name second} {pulses_second_later 23 pulses_second_earlier 11.5} {
        lassign [run_case pulses $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_first {[near [figure $figures t_trip_1_us] 21.5 1e-4]}
        check ${name}_second {[near [figure $figures t_trip_2_us] $second 1e-4]}
        check ${name}_delta {[near [figure $figures trip_delta_us] [expr {abs($second - 21.5)}] 1e-4]}
    }

    foreach name {pulses_one_trip pulses_missing} {
        lassign [run_case pulses $name] status figures output
        check ${name}_fails {[refused pulses $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# idac_wake: IDAC current in the first STIM period
# ---------------------------------------------------------------------------
# The period runs from 20.005 us to 30.005 us. Each current moves linearly
# from its first to its final value between 20 us and 25 us.
proc first_period_ua {first final} {
    set start [expr {$first + ($final - $first) * 0.001}]
    return [expr {1e6 * (($start + $final) / 2 * 4.995e-6 + $final * 5.005e-6) / 1e-5}]
}

proc test_idac_wake {} {
    set names {first_0v_ua first_2v2_ua end_0v_ua end_2v2_ua}
    foreach {name a_first a_final b_first b_final} {
        idac_wake_settling 700e-6 640e-6 600e-6 645e-6
        idac_wake_swapped  600e-6 645e-6 700e-6 640e-6
    } {
        lassign [run_case idac_wake $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_first_0v {[near [figure $figures first_0v_ua] [first_period_ua $a_first $a_final] 1e-3]}
        check ${name}_first_2v2 {[near [figure $figures first_2v2_ua] [first_period_ua $b_first $b_final] 1e-3]}
        check ${name}_end_0v {[near [figure $figures end_0v_ua] [expr {1e6 * $a_final}] 1e-4]}
        check ${name}_end_2v2 {[near [figure $figures end_2v2_ua] [expr {1e6 * $b_final}] 1e-4]}
    }

    foreach name {idac_wake_missing idac_wake_short} {
        lassign [run_case idac_wake $name] status figures output
        check ${name}_fails {[refused idac_wake $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# ota_offset: offset, G and the gain record
# ---------------------------------------------------------------------------
# The probe sinks imax tanh(g vstep / imax); G is the slope of the secant
# over +-1 mV. The record's rows run from -100 mV to +100 mV, each with the
# sweep value before x and before the sunk current.
proc read_gain_record {} {
    set path [file join $::work ota_gain.dat]
    if {![file readable $path]} { return {} }
    set channel [open $path r]
    set rows {}
    foreach line [split [string trim [read $channel]] "\n"] { lappend rows [string trim $line] }
    close $channel
    return $rows
}

proc test_ota_offset {} {
    set names {offset_mv idd_ua ibias_ua ib_vddh_ua ib_vdd_ua g_ms}
    foreach {name offset idd ibias ibh ibl g imax a1} {
        ota_offset_positive 0.7   51.6 5.7 12.3 2.5  3.2e-3 20e-6 10
        ota_offset_negative -1.85 40.8 4.5 11   2.45 2.7e-3 12e-6 -6
    } {
        file delete -force [file join $::work ota_gain.dat]
        lassign [run_case ota_offset $name] status figures
        set rows [read_gain_record]
        check ${name}_runs {$status == 0}
        check ${name}_offset {[near [figure $figures offset_mv] $offset 1e-6]}
        check ${name}_idd {[near [figure $figures idd_ua] $idd 1e-5]}
        check ${name}_ibias {[near [figure $figures ibias_ua] $ibias 1e-6]}
        check ${name}_ib_vddh {[near [figure $figures ib_vddh_ua] $ibh 1e-5]}
        check ${name}_ib_vdd {[near [figure $figures ib_vdd_ua] $ibl 1e-6]}
        check ${name}_g {[near [figure $figures g_ms] [expr {1e3 * $imax * tanh($g * 1e-3 / $imax) / 1e-3}] 1e-5]}
        check ${name}_record_rows {[llength $rows] == 201}
        foreach {end index step} {low 0 -0.1 high end 0.1} {
            lassign [lindex $rows $index] sweep x - sink
            check ${name}_record_${end} {[near $sweep $step 1e-9]
                && [near $x [expr {1.5 + $a1 * $step}] 1e-6]
                && [near $sink [expr {$imax * tanh($g * $step / $imax)}] 1e-12]}
        }
    }

    foreach name {ota_offset_missing ota_offset_no_hold} {
        lassign [run_case ota_offset $name] status figures output
        check ${name}_fails {[refused ota_offset $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# switches: on-resistance of the electrode switches
# ---------------------------------------------------------------------------
# Resistors stand in for the switches, so each figure is its resistor.
proc test_switches {} {
    set names {r_nd_ohm r_recm_ohm r_idle_ohm r_reg_ohm}
    foreach {name nd recm idle reg} {
        switches_bench_currents 35.4 35.1 22.4 70.6
        switches_doubled        158  17.5 44.8 35.3
    } {
        lassign [run_case switches $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_nd {[near [figure $figures r_nd_ohm] $nd 1e-4]}
        check ${name}_recm {[near [figure $figures r_recm_ohm] $recm 1e-4]}
        check ${name}_idle {[near [figure $figures r_idle_ohm] $idle 1e-4]}
        check ${name}_reg {[near [figure $figures r_reg_ohm] $reg 1e-4]}
    }

    foreach name {switches_missing switches_no_current} {
        lassign [run_case switches $name] status figures output
        check ${name}_fails {[refused switches $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# stim_charge: V_C at the end of STIM against the pulse charge
# ---------------------------------------------------------------------------
# CODE x 10 uA for NSTIM periods of 10 us on 60 nF. The records carry 260 mV
# across the spread resistance until 1 us after STIM ends, which V_C leaves
# out, and a second pulse of another charge.
proc test_stim_charge {} {
    set names {vc_stim_v stim_err_pct}
    foreach {name code periods vc} {
        stim_delivered    13 30 0.624
        stim_first_pulse  13 5  0.11375
        stim_doubled_code 26 5  0.2275
        stim_skipped      13 10 0
        stim_reversed     13 10 -0.2
    } {
        set expected [expr {$code * 10e-6 * $periods * 10e-6 / 60e-9}]
        lassign [run_case stim_charge $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_vc {[near [figure $figures vc_stim_v] $vc 1e-6]}
        check ${name}_error {[near [figure $figures stim_err_pct] [expr {100 * ($vc / $expected - 1)}] 1e-3]}
    }

    foreach name {stim_no_code stim_no_end stim_missing} {
        lassign [run_case stim_charge $name] status figures output
        check ${name}_fails {[refused stim_charge $status $figures $output $names]}
    }
}

# ---------------------------------------------------------------------------
# idle: WE - RE and V_C after 1 ms of IDLE
# ---------------------------------------------------------------------------
# V_C runs linearly from v1 at 990 us to v2 at 1000 us, and WE - RE adds the
# spread drop vs to it. The doubled case doubles every voltage.
proc test_idle {} {
    set names {idle_offset_mv vc_end_mv lost_us}
    foreach {name vs v1 v2 lost} {
        idle_settled   0.05  0.3  0.1  45
        idle_doubled   0.1   0.6  0.2  90
        idle_reversed  -0.08 -0.5 -0.3 52.5
    } {
        lassign [run_case idle $name] status figures
        check ${name}_runs {$status == 0}
        check ${name}_offset {[near [figure $figures idle_offset_mv] [expr {$vs + ($v1 + $v2) / 2}] 1e-5]}
        check ${name}_vc_end {[near [figure $figures vc_end_mv] $v2 1e-5]}
        check ${name}_lost {[near [figure $figures lost_us] $lost 1e-4]}
    }

    foreach name {idle_missing idle_short idle_no_flag idle_lost_late} {
        lassign [run_case idle $name] status figures output
        check ${name}_fails {[refused idle $status $figures $output $names]}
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
