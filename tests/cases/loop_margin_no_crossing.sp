loop_margin_no_crossing: a loop gain below 0 dB everywhere
* ============================================================================
* loop_margin_no_crossing.sp    phase margin of a loop gain below 0 dB everywhere
* ============================================================================
.param k = 0.5
.include loop_margin_poles.inc

.control
set num_threads=1
ac dec 20 10m 100meg
.include ../../benches/loop_margin_measure.inc
.endc
.end
