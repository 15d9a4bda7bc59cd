enlow_before_recovery: HOLD_EN rises 50 us after EN falls
* ============================================================================
* enlow_before_recovery.sp    EN low before recovery
* ============================================================================
.param en_fall = 200u t_hold = 250u t_off = 300u vc_en = 0.12 vend = 0.24m sidle = 3.3 srecm = 3.28
.csparam en_fall = {en_fall}
.include enlow_record.inc

.control
set num_threads=1
tran 50n 800u 0 1u
.include ../../benches/enlow_measure.inc
.endc
.end
