ota_offset_positive: 0.7 mV offset, 3.2 mS limited at 20 uA
* ============================================================================
* ota_offset_positive.sp    WE above VCM
* ============================================================================
.param vos = 0.7m idd = 51.6u ibias = 5.7u ibh = 12.3u ibl = 2.5u g = 3.2m imax = 20u a1 = 10
.include ota_offset_model.inc

.control
set num_threads=1
.include ../../benches/ota_offset_measure.inc
.endc
.end
