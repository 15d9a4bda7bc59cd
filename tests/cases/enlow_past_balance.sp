enlow_past_balance: EN falls 40 us after t0, V_C left at -0.4 mV
* ============================================================================
* enlow_past_balance.sp    V_C past balance at the end
* ============================================================================
.param en_fall = 210u t_hold = 170u t_off = 210.5u vc_en = 0.09 vend = -0.4m sidle = 3.25 srecm = 3.3
.csparam en_fall = {en_fall}
.include enlow_record.inc

.control
set num_threads=1
tran 50n 800u 0 1u
.include ../../benches/enlow_measure.inc
.endc
.end
