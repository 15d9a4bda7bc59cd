loop_margin_two_pole: a two-pole loop of DC gain 1000
* ============================================================================
* loop_margin_two_pole.sp    phase margin of a two-pole loop of DC gain 1000
* ============================================================================
.param k = 1000
.include loop_margin_poles.inc

.control
set num_threads=1
ac dec 20 10m 100meg
.include ../../benches/loop_margin_measure.inc
.endc
.end
