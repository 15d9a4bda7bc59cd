#!/usr/bin/env tclsh
# ============================================================================
# test_model_parameters.tcl    the model's parameter check on the real model
# ============================================================================
package require Tcl 8.6

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [expr {$argc ? [file normalize [lindex $argv 0]] : [file join $root scripts model_measure.tcl]}]
set work   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-parameters-[pid]]

source [file join $root tests checks.tcl]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts "test_model_parameters: $tool is not on the path"
        exit 1
    }
}
if {[catch {source $script} message]} {
    puts "FAIL source: $message"
    puts "0 passed, 1 failed"
    exit 1
}

# ---------------------------------------------------------------------------
# model build
# ---------------------------------------------------------------------------
file mkdir $work
set model [file join $work kpc_model.vvp]
set sources {}
foreach source {model/kpc_model_bench.sv model/kpc_model.sv model/kpc_phases_model.sv
                model/kpc_electrode_model.sv rtl/kpc_seq.sv} {
    lappend sources [file join $root $source]
}
if {[catch {exec iverilog -g2012 -o $model {*}$sources 2>@1} message]} {
    puts "FAIL build: $message"
    puts "0 passed, 1 failed"
    file delete -force $work
    exit 1
}

# One pulse with no record. Returns the check's verdict, "passed" or its
# error message.
proc verdict {parameters} {
    set words {}
    dict for {name value} $parameters { lappend words +$name=$value }
    if {[catch {exec vvp -n $::model {*}$words} output]} { return "run failed: $output" }
    if {[catch {parameter_check $parameters $output} message]} { return $message }
    return passed
}

# ---------------------------------------------------------------------------
# cases
# ---------------------------------------------------------------------------
# Block figures of the typical corner and the channel bench's sequence.
set good [dict create \
    v_tr 0.02 v_os_ota 8.7134056e-06 gm2 0.000207902 a1 15.585 i_source 4.01016e-05 \
    i_sink_max 0.000251464 r_nd 35.37 r_recm 35.084 r_idle 22.383 r_reg 70.645 \
    i_lsb 1.01831e-05 v_os_latch -0.00032043 t_strobe 477.3 t_drive 600.22 t_lin 124.06 \
    t_lost 18734.0 mode 0 code 13 nstim 30 ngap 20 nrec 100 cycles 1 after_t0 700]

check model_correct_passes {[verdict $good] eq "passed"}

set misspelt [dict remove $good r_nd]
dict set misspelt r_nd_ohm 158.31
set result [verdict $misspelt]
check model_misspelt_fails {$result ne "passed" && [string match *r_nd* $result]}

set result [verdict [dict remove $good r_nd]]
check model_missing_fails {$result ne "passed" && [string match *r_nd* $result]}

# Icarus warns of the garbled value and reads it as zero.
set result [verdict [dict replace $good r_nd garbage]]
check model_garbled_fails {$result ne "passed" && [regexp -nocase {r_nd|warning} $result]}

# Icarus takes an empty value as zero and a bench setting past its width
# modulo that width, both without a warning.
set result [verdict [dict replace $good r_nd {}]]
check model_empty_fails {$result ne "passed" && [string match *r_nd* $result]}
set result [verdict [dict replace $good code 77]]
check model_code_wrapped_fails {$result ne "passed" && [string match *code* $result]}
set result [verdict [dict replace $good nrec 7.5]]
check model_fraction_fails {$result ne "passed" && [regexp -nocase {nrec|warning} $result]}

file delete -force $work
puts "model_parameters: [llength $misses] missed: $misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
