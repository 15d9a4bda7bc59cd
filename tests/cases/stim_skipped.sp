stim_skipped: the reference enable pulses but V_C stays at zero
* ============================================================================
* stim_skipped.sp    a sequence without STIM
* ============================================================================
.param code = 13 nstim = 10 t_end = 150u vstim = 0 t2 = 400u vstim2 = 0
.csparam code = {code}
.csparam nstim = {nstim}
.include stim_record.inc

.control
set num_threads=1
tran 100n 600u 0 500n
.include ../../benches/stim_charge_measure.inc
.endc
.end
