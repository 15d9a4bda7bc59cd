#!/usr/bin/env tclsh
# ============================================================================
# plot_channel.tcl    electrode voltage plot of one channel run
# ============================================================================
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here settle.tcl]

# replaces the one from settle.tcl
proc fail {message} {
    puts stderr "plot_channel: $message"
    exit 1
}

lassign $argv folder output
if {$folder eq "" || $output eq ""} {
    puts stderr "usage: plot_channel.tcl RUN_FOLDER OUTPUT.png"
    exit 1
}
set records [glob -nocomplain -directory $folder -type f */*/*/channel.dat */channel.dat channel.dat]
if {[llength $records] != 1} {
    puts stderr "plot_channel: expected one channel.dat under $folder, found [llength $records]"
    exit 1
}
set record_path [lindex $records 0]

# a record cut short by a failed transient is not plotted
set log [file join [file dirname $record_path] run.log]
if {![file readable $log]} {
    puts stderr "plot_channel: no ngspice log beside $record_path"
    exit 1
}
set channel [open $log r]
set text [read $channel]
close $channel
if {[regexp -line {^.*(simulation\(s\) aborted|Timestep too small).*$} $text line]} {
    puts stderr "plot_channel: the channel run failed: [string trim $line]"
    exit 1
}

# The recovery panel shows WE - RE as the 1 us trailing mean that the kick
# row reads, from the start of recovery.
set record [read_record $record_path {diff vc rec trip busy}]
set times [dict get $record time]
set t0 [recovery_start $record [lindex $times 0]]
set means [moving_mean $times [dict get $record diff] 1e-6]

set detail [file join [file dirname $output] [file rootname [file tail $output]]_recovery.dat]
set channel [open $detail w]
foreach time $times mean $means vc [dict get $record vc] {
    if {$time < $t0 || $mean eq ""} continue
    puts $channel [format "%.6g %.6g %.6g" [expr {1e6 * ($time - $t0)}] [expr {1e3 * $mean}] [expr {1e3 * $vc}]]
}
close $channel

# Columns: time, V(WE) - V(RE); time, V_C; time, recovery flag; time, TRIP.
set script [string map [list @RECORD@ $record_path @DETAIL@ $detail @OUTPUT@ $output] {
set terminal png size 900,600 font ",10"
set output "@OUTPUT@"
set multiplot layout 2,1
set grid
set xlabel "time (us)"
set ylabel "V(WE) - V(RE) (mV)"
set title "Differential electrode voltage, code 13 pulse and recovery"
plot "@RECORD@" using ($1*1e6):($2*1e3) with lines lw 1 title "WE - RE", \
     "" using ($1*1e6):($4*1e3) with lines lw 1 title "double layer V_C"
set yrange [-10:10]
set xlabel "time after recovery starts (us)"
set ylabel "voltage (mV)"
set title "Recovery detail, V(WE) - V(RE) as its 1 us trailing mean"
plot "@DETAIL@" using 1:2 with lines lw 1 title "WE - RE, 1 us mean", \
     "" using 1:3 with lines lw 1 title "V_C", \
     5 with lines dt 2 lc rgb "gray" notitle, -5 with lines dt 2 lc rgb "gray" notitle
unset multiplot
}]
set channel [open |[list gnuplot 2>@1] w]
puts $channel $script
if {[catch {close $channel} message]} {
    puts stderr "plot_channel: gnuplot failed: $message"
    exit 1
}
puts "plot_channel: wrote $output"
