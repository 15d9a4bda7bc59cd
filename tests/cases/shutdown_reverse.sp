shutdown_reverse: VDD takes back 0.02 uA, VDDH draws 1.5 uA
* ============================================================================
* shutdown_reverse.sp    current into VDD
* ============================================================================
.param ih = 1.5u il = -0.02u
.include shutdown_supplies.inc

.control
set num_threads=1
tran 20n 40u 0 500n
.include ../../benches/shutdown_measure.inc
.endc
.end
