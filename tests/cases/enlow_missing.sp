enlow_missing: the record holds no S_IDLE gate
* ============================================================================
* enlow_missing.sp    a switch gate dropped
* ============================================================================
.param en_fall = 200u t_hold = 170u t_off = 200.5u vc_en = 0.12 vend = 0.24m sidle = 3.3 srecm = 3.28
.csparam en_fall = {en_fall}
.include enlow_record.inc

.control
set num_threads=1
save we re tw tr xdut.hold_en xdut.srecm_h
tran 50n 800u 0 1u
.include ../../benches/enlow_measure.inc
.endc
.end
