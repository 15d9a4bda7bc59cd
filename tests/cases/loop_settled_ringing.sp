loop_settled_ringing: negative settled held error about another common mode
* ============================================================================
* loop_settled_ringing.sp    negative pole and settled error
* ============================================================================
.param p  = -0.5
.param a  = -12m
.param r  = -0.2m
.param cm = 0.6
.param settle = 1
.csparam settle = {settle}
.param d15 = -5u
.param d16 = 4u
.param d17 = -3u
.param d18 = 2u
.param d19 = -8u
.include loop_held_long.inc

.control
set num_threads=1
tran 10n 192u 0 20n
.include ../../benches/loop_measure.inc
.endc
.end
