idac_wake_settling: 0 V output falls from 700 uA, 2.2 V output rises from 600 uA
* ============================================================================
* idac_wake_settling.sp    one current from above, one from below
* ============================================================================
.param ia_first = 700u ia_final = 640u ib_first = 600u ib_final = 645u
.include idac_wake_record.inc

.control
set num_threads=1
tran 5n 45u 0 20n
.include ../../benches/idac_wake_measure.inc
.endc
.end
