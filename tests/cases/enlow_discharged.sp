enlow_discharged: EN falls 30 us after t0, V_C left at 0.24 mV
* ============================================================================
* enlow_discharged.sp    V_C above balance at the end
* ============================================================================
.param en_fall = 200u t_hold = 170u t_off = 200.5u vc_en = 0.12 vend = 0.24m sidle = 3.3 srecm = 3.28
.csparam en_fall = {en_fall}
.include enlow_record.inc

.control
set num_threads=1
tran 50n 800u 0 1u
.include ../../benches/enlow_measure.inc
.endc
.end
