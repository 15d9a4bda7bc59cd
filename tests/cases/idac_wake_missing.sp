idac_wake_missing: the record holds no 2.2 V current
* ============================================================================
* idac_wake_missing.sp    a current dropped
* ============================================================================
.param ia_first = 700u ia_final = 640u ib_first = 600u ib_final = 645u
.include idac_wake_record.inc

.control
set num_threads=1
save i(vholda) cellon
tran 5n 45u 0 20n
.include ../../benches/idac_wake_measure.inc
.endc
.end
