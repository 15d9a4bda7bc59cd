#!/usr/bin/env tclsh
# ============================================================================
# plot_channel.tcl    electrode voltage plot of one channel run
# ============================================================================
package require Tcl 8.6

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
set record [lindex $records 0]

# a record cut short by a failed transient is not plotted
set log [file join [file dirname $record] run.log]
if {![file readable $log]} {
    puts stderr "plot_channel: no ngspice log beside $record"
    exit 1
}
set channel [open $log r]
set text [read $channel]
close $channel
if {[regexp -line {^.*(simulation\(s\) aborted|Timestep too small).*$} $text line]} {
    puts stderr "plot_channel: the channel run failed: [string trim $line]"
    exit 1
}

# Columns: time, V(WE) - V(RE); time, V_C; time, recovery flag; time, TRIP.
set script [string map [list @RECORD@ $record @OUTPUT@ $output] {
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
set title "Recovery detail"
plot "@RECORD@" using ($1*1e6):($2*1e3) with lines lw 1 title "WE - RE", \
     "" using ($1*1e6):($4*1e3) with lines lw 1 title "V_C", \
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
