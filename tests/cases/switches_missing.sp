switches_missing: the record holds no node BWE
* ============================================================================
* switches_missing.sp    a switch node dropped
* ============================================================================
.param i_nd = 0.55m i_recm = 0.55m i_idle = 0.3m i_reg = 0.13m r_nd = 35.4 r_recm = 35.1 r_idle = 22.4 r_reg = 70.6
.include switches_loads.inc

.control
set num_threads=1
save awe are bre vcms
op
.include ../../benches/switches_measure.inc
.endc
.end
