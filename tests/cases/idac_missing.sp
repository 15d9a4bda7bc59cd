idac_missing: no current vector
* ============================================================================
* idac_missing.sp    the currents dropped
* ============================================================================
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
op
destroy all
let done = 64
.include ../../benches/idac_lin_measure.inc
.endc
.end
