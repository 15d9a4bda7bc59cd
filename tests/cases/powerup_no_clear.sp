powerup_no_clear: the clear never releases
* ============================================================================
* powerup_no_clear.sp    the end of the clear missing
* ============================================================================
.param ndpeak = 0.35 onbdip = 0.2 tclear = 200u iwe = 1u twe = 45u
.include powerup_gates.inc

.control
set num_threads=1
tran 20n 110u 0 200n
.include ../../benches/powerup_measure.inc
.endc
.end
