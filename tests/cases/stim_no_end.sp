stim_no_end: the run ends inside STIM
* ============================================================================
* stim_no_end.sp    the end of STIM missing
* ============================================================================
.param code = 13 nstim = 30 t_end = 350u vstim = 0.624 t2 = 700u vstim2 = 0.3
.csparam code = {code}
.csparam nstim = {nstim}
.include stim_record.inc

.control
set num_threads=1
tran 100n 300u 0 500n
.include ../../benches/stim_charge_measure.inc
.endc
.end
