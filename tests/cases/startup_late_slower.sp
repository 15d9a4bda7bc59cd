startup_late_slower: the late copy starts 4.9 us after EN, the ramp copy 2.9 us
* ============================================================================
* startup_late_slower.sp    slower copy last, VDD good above the flip
* ============================================================================
.param ia_fin = 11.4u ib_fin = 11.4u fall_a = 1u rise_b = 5u tgood = 60u tflip = 57.5u
.include startup_record.inc

.control
set num_threads=1
tran 20n 100u 0 20n
.include ../../benches/startup_measure.inc
.endc
.end
