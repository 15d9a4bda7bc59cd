loop_drifting: first of five held errors 12 uV from their mean
* ============================================================================
* loop_drifting.sp    held error still moving at the start
* ============================================================================
.param p  = 0.3
.param a  = 20m
.param r  = 0.5m
.param cm = 0.825
.param settle = 1
.csparam settle = {settle}
.param d15 = -15u
.param d16 = 0
.param d17 = 0
.param d18 = 0
.param d19 = 0
.include loop_held_long.inc

.control
set num_threads=1
tran 10n 192u 0 20n
.include ../../benches/loop_measure.inc
.endc
.end
