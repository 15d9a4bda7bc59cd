idle_lost_late: CLKLOST rises at 995 us, inside the window
* ============================================================================
* idle_lost_late.sp    the clock lost too late
* ============================================================================
.param vs = 0.05m v1 = 0.3m v2 = 0.1m tlost = 995u
.include idle_record.inc

.control
set num_threads=1
save we re tw tr xdut.clklost
tran 100n 1m 0 2u
.include ../../benches/idle_measure.inc
.endc
.end
