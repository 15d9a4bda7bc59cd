switches_bench_currents: 35.4, 35.1, 22.4 and 70.6 ohm at the bench currents
* ============================================================================
* switches_bench_currents.sp    the bench's test currents
* ============================================================================
.param i_nd = 0.55m i_recm = 0.55m i_idle = 0.3m i_reg = 0.13m r_nd = 35.4 r_recm = 35.1 r_idle = 22.4 r_reg = 70.6
.include switches_loads.inc

.control
set num_threads=1
op
.include ../../benches/switches_measure.inc
.endc
.end
