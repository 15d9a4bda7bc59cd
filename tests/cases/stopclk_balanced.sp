stopclk_balanced: V_C stays above zero after t0
* ============================================================================
* stopclk_balanced.sp    no charge past balance
* ============================================================================
.param e = -0.2 d1 = 5m d2 = 2m vend = 0.3m tlost = 260u
.include stopclk_record.inc

.control
set num_threads=1
save we re tw tr xdut.hold_en xdut.clklost
tran 50n 800u 0 1u
.include ../../benches/stopclk_measure.inc
.endc
.end
