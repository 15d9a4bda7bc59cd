loop_settled_short: settled error asked for on a 42 us run
* ============================================================================
* loop_settled_short.sp    the long run asked for and not made
* ============================================================================
.param p  = 0.3
.param a  = 20m
.param r  = 0.5m
.param cm = 0.825
.param settle = 1
.csparam settle = {settle}
.param d15 = 6u
.param d16 = -2u
.param d17 = 4u
.param d18 = -1u
.param d19 = 3u
.include loop_held_long.inc

.control
set num_threads=1
tran 10n 42u 0 20n
.include ../../benches/loop_measure.inc
.endc
.end
