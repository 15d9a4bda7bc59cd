loop_unsettled: last held error 12 uV from the mean of five
* ============================================================================
* loop_unsettled.sp    held error still moving at the end
* ============================================================================
.param p  = 0.3
.param a  = 20m
.param r  = 0.5m
.param cm = 0.825
.param settle = 1
.csparam settle = {settle}
.param d15 = 0
.param d16 = 0
.param d17 = 0
.param d18 = 0
.param d19 = 15u
.include loop_held_long.inc

.control
set num_threads=1
tran 10n 192u 0 20n
.include ../../benches/loop_measure.inc
.endc
.end
