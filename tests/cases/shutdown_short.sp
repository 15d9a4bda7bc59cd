shutdown_short: the run ends at 30 us
* ============================================================================
* shutdown_short.sp    the window cut by the end of the run
* ============================================================================
.param ih = 0.3u il = 0.08u
.include shutdown_supplies.inc

.control
set num_threads=1
tran 20n 30u 0 500n
.include ../../benches/shutdown_measure.inc
.endc
.end
