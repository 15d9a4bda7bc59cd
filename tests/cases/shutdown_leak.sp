shutdown_leak: 0.3 uA from VDDH and 0.08 uA from VDD
* ============================================================================
* shutdown_leak.sp    both supplies drawing
* ============================================================================
.param ih = 0.3u il = 0.08u
.include shutdown_supplies.inc

.control
set num_threads=1
tran 20n 40u 0 500n
.include ../../benches/shutdown_measure.inc
.endc
.end
