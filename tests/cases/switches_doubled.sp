switches_doubled: 158, 17.5, 44.8 and 35.3 ohm at doubled currents
* ============================================================================
* switches_doubled.sp    each current and resistance changed
* ============================================================================
.param i_nd = 1.1m i_recm = 1.1m i_idle = 0.6m i_reg = 0.26m r_nd = 158 r_recm = 17.5 r_idle = 44.8 r_reg = 35.3
.include switches_loads.inc

.control
set num_threads=1
op
.include ../../benches/switches_measure.inc
.endc
.end
