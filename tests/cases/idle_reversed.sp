idle_reversed: WE - RE -0.48 mV over the window, V_C -0.3 mV at the end
* ============================================================================
* idle_reversed.sp    offset and V_C below zero
* ============================================================================
.param vs = -0.08m v1 = -0.5m v2 = -0.3m tlost = 52.5u
.include idle_record.inc

.control
set num_threads=1
save we re tw tr xdut.clklost
tran 100n 1m 0 2u
.include ../../benches/idle_measure.inc
.endc
.end
