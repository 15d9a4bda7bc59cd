idle_settled: WE - RE 0.25 mV over the window, V_C 0.1 mV at the end
* ============================================================================
* idle_settled.sp    offset and V_C on their way down
* ============================================================================
.param vs = 0.05m v1 = 0.3m v2 = 0.1m tlost = 45u
.include idle_record.inc

.control
set num_threads=1
save we re tw tr xdut.clklost
tran 100n 1m 0 2u
.include ../../benches/idle_measure.inc
.endc
.end
