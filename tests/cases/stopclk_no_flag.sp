stopclk_no_flag: CLKLOST never rises
* ============================================================================
* stopclk_no_flag.sp    the missing-clock flag dropped
* ============================================================================
.param e = 0 d1 = -50m d2 = -0.4m vend = -0.4m tlost = 900u
.include stopclk_record.inc

.control
set num_threads=1
save we re tw tr xdut.hold_en xdut.clklost
tran 50n 800u 0 1u
.include ../../benches/stopclk_measure.inc
.endc
.end
