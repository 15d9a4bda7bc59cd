idac_step_last: code 63 high by 0.5 LSB
* ============================================================================
* idac_step_last.sp    worst DNL at code 63, worst INL at 62
* ============================================================================
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
op
destroy all
let done = 64
let current = 0.5u + 10u * vector(64)
let current[63] = 635.5u
.include ../../benches/idac_lin_measure.inc
.endc
.end
