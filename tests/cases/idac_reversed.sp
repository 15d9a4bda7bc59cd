idac_reversed: currents read with the wrong sign
* ============================================================================
* idac_reversed.sp    a falling ramp
* ============================================================================
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
op
destroy all
let done = 64
let current = -0.5u - 10u * vector(64)
.include ../../benches/idac_lin_measure.inc
.endc
.end
