loop_settle_missing: no settle parameter in the deck
* ============================================================================
* loop_settle_missing.sp    the run length not stated
* ============================================================================
.param p  = 0.3
.param a  = 20m
.param r  = 0.5m
.param cm = 0.825

.param d15 = 6u
.param d16 = -2u
.param d17 = 4u
.param d18 = -1u
.param d19 = 3u
.include loop_held_long.inc

.control
set num_threads=1
tran 10n 192u 0 20n
.include ../../benches/loop_measure.inc
.endc
.end
