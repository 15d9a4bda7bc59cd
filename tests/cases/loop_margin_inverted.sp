loop_margin_inverted: the same loop with its sign swapped
* ============================================================================
* loop_margin_inverted.sp    phase margin of the same loop with its sign swapped
* ============================================================================
.param k = -1000
.include loop_margin_poles.inc

.control
set num_threads=1
ac dec 20 10m 100meg
.include ../../benches/loop_margin_measure.inc
.endc
.end
