idac_nan: a nan current at code 30
* ============================================================================
* idac_nan.sp    a garbled current
* ============================================================================
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
op
destroy all
let done = 64
let current = 0.5u + 10u * vector(64)
let big = 1e300
let current[30] = big * big - big * big
.include ../../benches/idac_lin_measure.inc
.endc
.end
