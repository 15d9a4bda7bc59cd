enlow_no_time: the deck gives no EN time
* ============================================================================
* enlow_no_time.sp    the EN time missing
* ============================================================================
.param en_fall = 200u t_hold = 170u t_off = 200.5u vc_en = 0.12 vend = 0.24m sidle = 3.3 srecm = 3.28
.include enlow_record.inc

.control
set num_threads=1
tran 50n 800u 0 1u
.include ../../benches/enlow_measure.inc
.endc
.end
