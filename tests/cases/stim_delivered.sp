stim_delivered: code 13 for 30 periods charges V_C to 0.624 V, 4 % short
* ============================================================================
* stim_delivered.sp    the bench pulse, spread drop at the end of STIM
* ============================================================================
.param code = 13 nstim = 30 t_end = 350u vstim = 0.624 t2 = 700u vstim2 = 0.3
.csparam code = {code}
.csparam nstim = {nstim}
.include stim_record.inc

.control
set num_threads=1
tran 100n 1100u 0 500n
.include ../../benches/stim_charge_measure.inc
.endc
.end
