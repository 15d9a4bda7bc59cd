ota_offset_no_hold: the record holds no output current
* ============================================================================
* ota_offset_no_hold.sp    the G probe's current dropped
* ============================================================================
.param vos = 0.7m idd = 51.6u ibias = 5.7u ibh = 12.3u ibl = 2.5u g = 3.2m imax = 20u a1 = 10
.include ota_offset_model.inc

.control
set num_threads=1
save we vcm vidd#branch vibd#branch vibh#branch vibl#branch xg.x
.include ../../benches/ota_offset_measure.inc
.endc
.end
