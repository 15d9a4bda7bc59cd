idle_short: the run ends at 995 us
* ============================================================================
* idle_short.sp    the window cut by the end of the run
* ============================================================================
.param vs = 0.05m v1 = 0.3m v2 = 0.1m tlost = 45u
.include idle_record.inc

.control
set num_threads=1
save we re tw tr xdut.clklost
tran 100n 995u 0 2u
.include ../../benches/idle_measure.inc
.endc
.end
