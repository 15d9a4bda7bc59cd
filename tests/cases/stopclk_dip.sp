stopclk_dip: V_C dips to -50 mV after t0 and to -200 mV before
* ============================================================================
* stopclk_dip.sp    one dip past balance, an earlier one ignored
* ============================================================================
.param e = -0.2 d1 = -50m d2 = -0.4m vend = -0.4m tlost = 215u
.include stopclk_record.inc

.control
set num_threads=1
save we re tw tr xdut.hold_en xdut.clklost
tran 50n 800u 0 1u
.include ../../benches/stopclk_measure.inc
.endc
.end
