loop_flat: held error that never moves
* ============================================================================
* loop_flat.sp    a clamp that never corrects
* ============================================================================
.param p  = 0.3
.param a  = 0
.param r  = 2m
.param cm = 0.825
.param settle = 0
.csparam settle = {settle}
.include loop_held.inc

.control
set num_threads=1
tran 10n 42u 0 20n
.include ../../benches/loop_measure.inc
.endc
.end
