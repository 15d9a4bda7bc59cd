loop_decay: held error decaying to a residual, pole 0.3
* ============================================================================
* loop_decay.sp    held error with a known clamp pole
* ============================================================================
.param p  = 0.3
.param a  = 20m
.param r  = 0.5m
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
