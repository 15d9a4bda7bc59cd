startup_no_current: the late copy never draws current
* ============================================================================
* startup_no_current.sp    a bias current at zero
* ============================================================================
.param ia_fin = 5.7u ib_fin = 0 fall_a = 3u rise_b = 1u tgood = 50u tflip = 58u
.include startup_record.inc

.control
set num_threads=1
tran 20n 100u 0 20n
.include ../../benches/startup_measure.inc
.endc
.end
