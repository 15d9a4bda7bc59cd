stim_missing: the record holds no TW node
* ============================================================================
* stim_missing.sp    a load node dropped
* ============================================================================
.param code = 13 nstim = 30 t_end = 350u vstim = 0.624 t2 = 700u vstim2 = 0.3
.csparam code = {code}
.csparam nstim = {nstim}
.include stim_record.inc

.control
set num_threads=1
save we tr re xdut.refen
tran 100n 1100u 0 500n
.include ../../benches/stim_charge_measure.inc
.endc
.end
