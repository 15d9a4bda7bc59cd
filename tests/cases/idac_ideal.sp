idac_ideal: 0.5 uA at code 0 and 10 uA a code
* ============================================================================
* idac_ideal.sp    an exact ramp
* ============================================================================
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
op
destroy all
let done = 64
let current = 0.5u + 10u * vector(64)
.include ../../benches/idac_lin_measure.inc
.endc
.end
