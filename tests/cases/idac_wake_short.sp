idac_wake_short: the run ends inside the first period
* ============================================================================
* idac_wake_short.sp    the period cut by the end of the run
* ============================================================================
.param ia_first = 700u ia_final = 640u ib_first = 600u ib_final = 645u
.include idac_wake_record.inc

.control
set num_threads=1
tran 5n 28u 0 20n
.include ../../benches/idac_wake_measure.inc
.endc
.end
