* ============================================================================
* idle_record.inc    electrode and clock flag of a 1 ms IDLE run
* ============================================================================
* V_C is shared equally by the two double layers, with vs across the spread
* resistance. It falls from 35 mV to 1 mV at 100 us, to v1 at 990 us and to
* v2 at 1000 us. The corner at 990 us puts a time point at the start of the
* window, where the mean begins without interpolation. CLKLOST rises at tlost
* with a 10 ns edge.
VRE re 0 0.825
VDR tr re pwl(0 17.5m 100u 0.5m 990u {v1/2} 1000u {v2/2})
VSP tw tr {vs}
VDW we tw pwl(0 17.5m 100u 0.5m 990u {v1/2} 1000u {v2/2})
RLOAD we 0 1meg

.subckt idle_flags
VLOST clklost 0 pwl(0 0 {tlost-5n} 0 {tlost+5n} 1.2)
RLOST clklost 0 1meg
.ends
XDUT idle_flags
