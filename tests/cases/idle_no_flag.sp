idle_no_flag: CLKLOST never rises
* ============================================================================
* idle_no_flag.sp    the missing-clock flag dropped
* ============================================================================
.param vs = 0.05m v1 = 0.3m v2 = 0.1m tlost = 1.2m
.include idle_record.inc

.control
set num_threads=1
save we re tw tr xdut.clklost
tran 100n 1m 0 2u
.include ../../benches/idle_measure.inc
.endc
.end
