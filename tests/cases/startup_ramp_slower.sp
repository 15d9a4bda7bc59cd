startup_ramp_slower: the ramp copy starts 4.7 us after EN, the late copy 0.98 us
* ============================================================================
* startup_ramp_slower.sp    slower copy first, VDD good below the flip
* ============================================================================
.param ia_fin = 5.7u ib_fin = 5.7u fall_a = 3u rise_b = 1u tgood = 50u tflip = 58u
.include startup_record.inc

.control
set num_threads=1
tran 20n 100u 0 20n
.include ../../benches/startup_measure.inc
.endc
.end
