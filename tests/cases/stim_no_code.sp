stim_no_code: the deck gives no code
* ============================================================================
* stim_no_code.sp    the code vector missing
* ============================================================================
.param code = 13 nstim = 30 t_end = 350u vstim = 0.624 t2 = 700u vstim2 = 0.3
.csparam nstim = {nstim}
.include stim_record.inc

.control
set num_threads=1
tran 100n 1100u 0 500n
.include ../../benches/stim_charge_measure.inc
.endc
.end
