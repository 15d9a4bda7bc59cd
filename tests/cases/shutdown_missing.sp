shutdown_missing: the record holds no VDD current
* ============================================================================
* shutdown_missing.sp    a supply current dropped
* ============================================================================
.param ih = 0.3u il = 0.08u
.include shutdown_supplies.inc

.control
set num_threads=1
save vddh vdd vddh#branch
tran 20n 40u 0 500n
.include ../../benches/shutdown_measure.inc
.endc
.end
