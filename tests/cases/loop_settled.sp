loop_settled: settled held error 2 uV above a 0.5 mV residual
* ============================================================================
* loop_settled.sp    settled held error, mean of five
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
tran 10n 192u 0 20n
.include ../../benches/loop_measure.inc
.endc
.end
