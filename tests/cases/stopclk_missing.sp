stopclk_missing: the record holds no TW node
* ============================================================================
* stopclk_missing.sp    a load node dropped
* ============================================================================
.param e = 0 d1 = -50m d2 = -0.4m vend = -0.4m tlost = 215u
.include stopclk_record.inc
* the node under another name
VSPX twx tw 0

.control
set num_threads=1
save we re twx tr xdut.hold_en xdut.clklost
tran 50n 800u 0 1u
.include ../../benches/stopclk_measure.inc
.endc
.end
