powerup_nd_first: ND_H reaches 0.35 V before VDD is good
* ============================================================================
* powerup_nd_first.sp    worst gate first in the chain
* ============================================================================
.param ndpeak = 0.35 onbdip = 0.2 tclear = 66u iwe = 1u twe = 45u
.include powerup_gates.inc

.control
set num_threads=1
tran 20n 110u 0 200n
.include ../../benches/powerup_measure.inc
.endc
.end
