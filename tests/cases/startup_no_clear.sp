startup_no_clear: the clear never releases
* ============================================================================
* startup_no_clear.sp    the end of the clear missing
* ============================================================================
.param ia_fin = 5.7u ib_fin = 5.7u fall_a = 3u rise_b = 1u tgood = 200u tflip = 58u
.include startup_record.inc

.control
set num_threads=1
tran 20n 100u 0 20n
.include ../../benches/startup_measure.inc
.endc
.end
