idac_wake_swapped: 0 V output rises from 600 uA, 2.2 V output falls from 700 uA
* ============================================================================
* idac_wake_swapped.sp    the two currents exchanged
* ============================================================================
.param ia_first = 600u ia_final = 645u ib_first = 700u ib_final = 640u
.include idac_wake_record.inc

.control
set num_threads=1
tran 5n 45u 0 20n
.include ../../benches/idac_wake_measure.inc
.endc
.end
