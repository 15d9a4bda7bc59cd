powerup_onb_last: ONB6 dips 0.38 V below VDDH before VDD is good
* ============================================================================
* powerup_onb_last.sp    worst gate last in the chain, a PMOS
* ============================================================================
.param ndpeak = 0.2 onbdip = 0.38 tclear = 68u iwe = -0.3u twe = 50u
.include powerup_gates.inc

.control
set num_threads=1
tran 20n 110u 0 200n
.include ../../benches/powerup_measure.inc
.endc
.end
