stopclk_deep_last: dips of -20 mV, then -60 mV
* ============================================================================
* stopclk_deep_last.sp    deeper dip last
* ============================================================================
.param e = 0 d1 = -20m d2 = -60m vend = 0.2m tlost = 215u
.include stopclk_record.inc

.control
set num_threads=1
save we re tw tr xdut.hold_en xdut.clklost
tran 50n 800u 0 1u
.include ../../benches/stopclk_measure.inc
.endc
.end
