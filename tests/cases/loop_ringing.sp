loop_ringing: held error alternating in sign, pole -0.5
* ============================================================================
* loop_ringing.sp    negative error and negative pole
* ============================================================================
.param p  = -0.5
.param a  = -12m
.param r  = -0.2m
.param cm = 0.6
.param settle = 0
.csparam settle = {settle}
.include loop_held.inc

.control
set num_threads=1
tran 10n 42u 0 20n
.include ../../benches/loop_measure.inc
.endc
.end
