stim_first_pulse: code 13 for 5 periods, 5 % over on the first pulse
* ============================================================================
* stim_first_pulse.sp    the first of two pulses
* ============================================================================
.param code = 13 nstim = 5 t_end = 100u vstim = 0.11375 t2 = 325u vstim2 = 0.2
.csparam code = {code}
.csparam nstim = {nstim}
.include stim_record.inc

.control
set num_threads=1
tran 100n 475u 0 500n
.include ../../benches/stim_charge_measure.inc
.endc
.end
