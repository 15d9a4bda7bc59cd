stim_doubled_code: code 26 for 5 periods, 5 % over
* ============================================================================
* stim_doubled_code.sp    the same charge as code 13 for 10 periods
* ============================================================================
.param code = 26 nstim = 5 t_end = 100u vstim = 0.2275 t2 = 325u vstim2 = 0.1
.csparam code = {code}
.csparam nstim = {nstim}
.include stim_record.inc

.control
set num_threads=1
tran 100n 475u 0 500n
.include ../../benches/stim_charge_measure.inc
.endc
.end
