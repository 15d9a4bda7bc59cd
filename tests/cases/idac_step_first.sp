idac_step_first: codes 1 to 63 low by 0.45 LSB
* ============================================================================
* idac_step_first.sp    worst DNL and INL at code 1, negative
* ============================================================================
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
op
destroy all
let done = 64
let current = 0.5u + 10u * vector(64) - 4.5u
let current[0] = 0.5u
.include ../../benches/idac_lin_measure.inc
.endc
.end
