idac_bow: bow of 0.3 LSB with a small DNL
* ============================================================================
* idac_bow.sp    INL far above DNL
* ============================================================================
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
op
destroy all
let done = 64
let code = vector(64)
let current = 0.5u + 10u * code + 10u * 0.3 / 992 * code * (63 - code)
.include ../../benches/idac_lin_measure.inc
.endc
.end
