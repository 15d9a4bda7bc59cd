ota_offset_negative: -1.85 mV offset, 2.7 mS limited at 12 uA
* ============================================================================
* ota_offset_negative.sp    WE below VCM
* ============================================================================
.param vos = -1.85m idd = 40.8u ibias = 4.5u ibh = 11u ibl = 2.45u g = 2.7m imax = 12u a1 = -6
.include ota_offset_model.inc

.control
set num_threads=1
.include ../../benches/ota_offset_measure.inc
.endc
.end
