idle_doubled: every voltage of idle_settled doubled, the clock lost at 90 us
* ============================================================================
* idle_doubled.sp    twice the settled offset
* ============================================================================
.param vs = 0.1m v1 = 0.6m v2 = 0.2m tlost = 90u
.include idle_record.inc

.control
set num_threads=1
save we re tw tr xdut.clklost
tran 100n 1m 0 2u
.include ../../benches/idle_measure.inc
.endc
.end
