#!/usr/bin/env tclsh
# ============================================================================
# plot_doc.tcl    datasheet plots from one signoff run folder
# ============================================================================
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here settle.tcl]

set staging {}
set reading {}

# replaces the one from settle.tcl, so its record checks report here
proc fail {message} {
    if {$::reading ne ""} { set message "$::reading: $message" }
    puts stderr "plot_doc: $message"
    if {$::staging ne ""} { file delete -force $::staging }
    exit 1
}

lassign $argv run output
if {$run eq "" || $output eq ""} {
    puts stderr "usage: plot_doc.tcl RUN_FOLDER OUTPUT_FOLDER"
    exit 1
}
if {![file isdirectory [file join $run spec]]} { fail "$run holds no spec folder" }
if {![file isdirectory $output]} { fail "no folder $output" }

set corners {tt ss_cold ff_hot}
set colours {tt "#000000" ss_cold "#1f5fbf" ff_hot "#c8321e"}

# The png terminal draws no dashes, so V_C takes a lighter shade of its corner.
set shades  {tt "#8c8c8c" ss_cold "#8fb3e8" ff_hot "#eda396"}

# ---------------------------------------------------------------------------
# logs
# ---------------------------------------------------------------------------
proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A deck's log must show no failure and the figure printed beside its record.
proc check_deck_log {folder figure} {
    set log [file join $folder run.log]
    set text [read_text $log]
    set broken {^\s*(error|fatal)\M|timestep too small|aborted|interrupted due to error|failed!|undefined parameter|cannot open|failed to load}
    if {[regexp -line -nocase "^.*($broken).*\$" $text line]} {
        fail "the run in $folder failed: [string trim $line]"
    }
    if {![regexp -line "^$figure = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "$log prints no $figure"
    }
    return $text
}

# The model bench writes and reads back its records before the transistor
# channel ends, so the figures it prints from them vouch for the records even
# when that later run fails.
proc check_model_log {folder pattern} {
    set log [file join $folder command.log]
    if {![regexp -line "^$pattern = \\S+" [read_text $log]]} {
        fail "$log prints no figure from the model records ($pattern); the model run failed or is unfinished"
    }
}

proc figure_of {text name} {
    regexp -line "^$name = (\\S+)" $text -> value
    return $value
}

# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------
proc record_path {folder name} {
    set path [file join $folder $name]
    if {![file isfile $path]} { fail "no record $path" }
    if {[file size $path] == 0} { fail "the record $path is empty" }
    return $path
}

# Tcl reads nan, inf and hexadecimal words as numbers, so they are refused first.
proc number_words {path line number count} {
    if {[regexp {[^-+.0-9eE \t\r]} $line]} { fail "$path line $number holds a word that is not a number" }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != $count} { fail "$path line $number has [llength $words] fields, not $count" }
    foreach word $words {
        if {![string is double -strict $word] || abs($word) == Inf} {
            fail "$path line $number: '$word' is not a finite number"
        }
    }
    return $words
}

proc load_record {path names} {
    set ::reading $path
    set record [read_record $path $names]
    set ::reading {}
    return $record
}

proc write_data {name lines} {
    set path [file join $::staging $name]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# gnuplot
# ---------------------------------------------------------------------------
proc gnuplot {name script} {
    set png [file join $::staging $name]
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel "set terminal png size 800,500 font \",9\" noenhanced\nset output \"$png\"\n$script"
    if {[catch {close $channel} message]} { fail "gnuplot failed on $name: $message" }
    if {![file isfile $png] || [file size $png] == 0} { fail "gnuplot wrote no $name" }
}

# ---------------------------------------------------------------------------
# read every record first
# ---------------------------------------------------------------------------
set spec [file join $run spec]

# channel at three corners
set channel_data {}
foreach corner $corners {
    set folder [file join $spec channel $corner]
    set path [record_path $folder channel.dat]
    check_deck_log $folder p_recovery_uw
    set record [load_record $path {diff vc rec trip busy}]
    set times [dict get $record time]
    set high [expr {0.5 * [tcl::mathfunc::max {*}[dict get $record busy]]}]
    set start [first_rise $times [dict get $record busy] $high [lindex $times 0]]
    if {$high <= 0 || $start eq ""} { fail "BUSY never rises in $path" }
    set t0 [recovery_start $record $start]
    dict set channel_data $corner [dict create path $path record $record t0 $t0]
}

# model, one pulse with either recovery, and the 500-pulse levels
set model_folder [file join $spec model tt]
check_model_log $model_folder {t1_passive_us}
set model_data {}
foreach mode {active passive} {
    set path [record_path $model_folder model_$mode.dat]
    set record [load_record $path {vc diff rec trip}]
    dict set model_data $mode [dict create record $record t0 [recovery_start $record [lindex [dict get $record time] 0]]]
}

check_model_log $model_folder {dc_excursion_[0-9]+_mv}
set path [record_path $model_folder model_levels.dat]
set levels {}
set number 0
foreach line [split [read_text $path] "\n"] {
    incr number
    if {[string trim $line] eq ""} continue
    lassign [number_words $path $line $number 2] pulse level
    if {$pulse != [llength $levels]} { fail "$path line $number: pulse $pulse out of order" }
    lappend levels $level
}
if {[llength $levels] < 2} { fail "$path holds no levels" }

# loop gain at three corners
set loop_data {}
foreach corner $corners {
    set folder [file join $spec loop $corner]
    set path [record_path $folder loop_gain.dat]
    set text [check_deck_log $folder pm_deg]
    set record [load_record $path {gain phase}]
    dict set loop_data $corner [dict create path $path \
        pm [figure_of $text pm_deg] ugf [figure_of $text ugf_khz]]
}

# IDAC linearity: the nominal run and any mismatch samples at tt
proc read_linearity {path} {
    set dnl {}
    set inl {}
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        set count [expr {[llength [regexp -all -inline {\S+} $line]] == 2 ? 2 : 4}]
        set words [number_words $path $line $number $count]
        if {$count == 4} {
            lassign $words dnl_code dnl_value inl_code inl_value
            if {$dnl_code != [llength $dnl] + 1} { fail "$path line $number: DNL code $dnl_code out of order" }
            lappend dnl $dnl_value
        } else {
            lassign $words inl_code inl_value
        }
        if {$inl_code != [llength $inl]} { fail "$path line $number: INL code $inl_code out of order" }
        lappend inl $inl_value
    }
    if {[llength $inl] != 64 || [llength $dnl] != 63} {
        fail "$path holds [llength $inl] INL and [llength $dnl] DNL values, not 64 and 63"
    }
    return [dict create dnl $dnl inl $inl]
}

set idac_folders [glob -nocomplain -type d -directory [file join $spec idac_lin] tt tt_sample_*]
set idac_nominal {}
set idac_samples {}
foreach folder [lsort -dictionary $idac_folders] {
    check_deck_log $folder dnl_lsb
    set linearity [read_linearity [record_path $folder idac_lin.dat]]
    if {[file tail $folder] eq "tt"} {
        set idac_nominal $linearity
    } else {
        lappend idac_samples $linearity
    }
}
if {$idac_nominal eq "" && [llength $idac_samples] == 0} {
    fail "no idac_lin run at tt under [file join $spec idac_lin]"
}

# ---------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------
set staging [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plot_doc.[pid]]
file delete -force $staging
file mkdir $staging

# channel: whole pulse, then the recovery with the 1 us mean of WE - RE
set whole {}
set whole_vc {}
set detail {}
set detail_vc {}
foreach corner $corners {
    set colour [dict get $colours $corner]
    set shade [dict get $shades $corner]
    set path [dict get $channel_data $corner path]
    set record [dict get $channel_data $corner record]
    set t0 [dict get $channel_data $corner t0]
    set times [dict get $record time]
    set means [moving_mean $times [dict get $record diff] 1e-6]
    set lines {}
    foreach time $times mean $means vc [dict get $record vc] {
        if {$time < $t0 || $mean eq ""} continue
        lappend lines [format "%.6g %.6g %.6g" [expr {1e6 * ($time - $t0)}] [expr {1e3 * $mean}] [expr {1e3 * $vc}]]
    }
    set data [write_data channel_$corner.dat $lines]
    lappend whole "\"$path\" using (\$1*1e6):(\$2*1e3) with lines lw 1 lc rgb \"$colour\" title \"$corner\""
    lappend whole_vc "\"$path\" using (\$1*1e6):(\$4*1e3) with lines lw 2 lc rgb \"$shade\" notitle"
    lappend detail "\"$data\" using 1:2 with lines lw 1 lc rgb \"$colour\" notitle"
    lappend detail_vc "\"$data\" using 1:3 with lines lw 2 lc rgb \"$shade\" notitle"
}
lappend whole {*}$whole_vc "NaN with lines lw 1 lc rgb \"#000000\" title \"V(WE) - V(RE)\"" \
    "NaN with lines lw 2 lc rgb \"#8c8c8c\" title \"V_C (lighter)\""
gnuplot channel_corners.png "
set multiplot layout 2,1
set grid
set key inside right top samplen 3 opaque
set xlabel \"time (us)\"
set ylabel \"voltage (mV)\"
set title \"Code 13 pulse and recovery\"
plot [join $whole {, }]
set xlabel \"time after recovery starts (us)\"
set yrange \[-10:10\]
set title \"Recovery detail, V(WE) - V(RE) as its 1 us trailing mean\"
plot [join [concat $detail $detail_vc] {, }], 5 with lines lc rgb \"gray\" notitle, -5 with lines lc rgb \"gray\" notitle
unset multiplot
"

# model: |V_C| after t0, active against passive
set curves {}
foreach mode {active passive} colour {"#1f5fbf" "#c8321e"} {
    set record [dict get $model_data $mode record]
    set t0 [dict get $model_data $mode t0]
    set lines {}
    foreach time [dict get $record time] vc [dict get $record vc] {
        if {$time < $t0} continue
        lappend lines [format "%.6g %.6g" [expr {1e6 * ($time - $t0)}] [expr {1e3 * abs($vc)}]]
    }
    set data [write_data model_$mode.dat $lines]
    lappend curves "\"$data\" using 1:2 with lines lw 1.5 lc rgb \"$colour\" title \"$mode recovery\""
}
gnuplot passive_active.png "
set grid
set logscale y
set format y \"%g\"
set yrange \[1e-3:1e3\]
set xlabel \"time after recovery starts (us)\"
set ylabel \"|V_C| (mV)\"
set title \"Double-layer voltage after a code 13 pulse, model at tt\"
set key top right opaque
plot [join $curves {, }], \\
     20 with lines lc rgb \"gray40\" title \"20, 10 and 1 mV\", \\
     10 with lines lc rgb \"gray40\" notitle, \\
     1 with lines lc rgb \"gray40\" notitle
"

# model: V_C before each pulse
set lines {}
set pulse 0
foreach level $levels {
    lappend lines [format "%d %.6g" $pulse [expr {1e3 * $level}]]
    incr pulse
}
set data [write_data model_levels.dat $lines]
gnuplot dc_level.png "
set grid
set xlabel \"pulse number\"
set ylabel \"V_C before the pulse (mV)\"
set title \"DC level over [expr {[llength $levels] - 1}] pulses, model at tt\"
set key off
plot \"$data\" using 1:2 with lines lw 1.5 lc rgb \"#1f5fbf\"
"

# loop gain magnitude and phase
set magnitude {}
set phase {}
foreach corner $corners {
    set colour [dict get $colours $corner]
    set path [dict get $loop_data $corner path]
    set label [format "%s, %.0f deg at %.3g MHz" $corner [dict get $loop_data $corner pm] \
        [expr {1e-3 * [dict get $loop_data $corner ugf]}]]
    lappend magnitude "\"$path\" using 1:2 with lines lw 1.5 lc rgb \"$colour\" title \"$label\""
    lappend phase "\"$path\" using 1:4 with lines lw 1.5 lc rgb \"$colour\" notitle"
}
gnuplot loop_gain.png "
set multiplot layout 2,1
set grid
set logscale x
set format x \"%.0s%c\"
set xlabel \"frequency (Hz)\"
set ylabel \"|T| (dB)\"
set title \"Clamp loop gain, phase margin at unity gain\"
set key top right opaque
plot [join $magnitude {, }], 0 with lines lc rgb \"gray40\" notitle
set ylabel \"phase (deg)\"
set title \"\"
plot [join $phase {, }], -180 with lines lc rgb \"gray40\" notitle
unset multiplot
"

# IDAC DNL and INL; DNL is drawn at the upper code of its step
proc linearity_lines {linearity} {
    set lines [list [format "0 ? %.6g" [lindex [dict get $linearity inl] 0]]]
    set code 1
    foreach dnl [dict get $linearity dnl] inl [lrange [dict get $linearity inl] 1 end] {
        lappend lines [format "%d %.6g %.6g" $code $dnl $inl]
        incr code
    }
    return $lines
}
set dnl_curves {}
set inl_curves {}
if {[llength $idac_samples]} {
    set lines {}
    foreach sample $idac_samples { lappend lines {*}[linearity_lines $sample] {} }
    set data [write_data idac_samples.dat $lines]
    set title "[llength $idac_samples] mismatch samples"
    lappend dnl_curves "\"$data\" using 1:2 with lines lw 1 lc rgb \"gray70\" title \"$title\""
    lappend inl_curves "\"$data\" using 1:3 with lines lw 1 lc rgb \"gray70\" notitle"
}
if {$idac_nominal ne ""} {
    set data [write_data idac_nominal.dat [linearity_lines $idac_nominal]]
    lappend dnl_curves "\"$data\" using 1:2 with linespoints lw 1.5 pt 7 ps 0.4 lc rgb \"#1f5fbf\" title \"nominal\""
    lappend inl_curves "\"$data\" using 1:3 with linespoints lw 1.5 pt 7 ps 0.4 lc rgb \"#1f5fbf\" notitle"
}
gnuplot idac_linearity.png "
set datafile missing \"?\"
set multiplot layout 2,1
set grid
set xrange \[0:63\]
set yrange \[*<-0.1:0.1<*\]
set xlabel \"code\"
set ylabel \"DNL (LSB)\"
set title \"IDAC linearity at tt, end-point line\"
set key top right opaque
plot [join $dnl_curves {, }]
set ylabel \"INL (LSB)\"
set title \"\"
plot [join $inl_curves {, }]
unset multiplot
"

# ---------------------------------------------------------------------------
# publish only when every plot was drawn
# ---------------------------------------------------------------------------
set names {channel_corners.png passive_active.png dc_level.png loop_gain.png idac_linearity.png}
foreach name $names {
    file copy -force [file join $staging $name] [file join $output $name]
}
file delete -force $staging
foreach name $names { puts "plot_doc: wrote [file join $output $name]" }
