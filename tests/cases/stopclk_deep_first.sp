stopclk_deep_first: dips of -60 mV, then -20 mV
* ============================================================================
* stopclk_deep_first.sp    deeper dip first
* ============================================================================
.param e = 0 d1 = -60m d2 = -20m vend = 0.2m tlost = 215u
.include stopclk_record.inc

.control
set num_threads=1
save we re tw tr xdut.hold_en xdut.clklost
tran 50n 800u 0 1u
.include ../../benches/stopclk_measure.inc
.endc
.end
