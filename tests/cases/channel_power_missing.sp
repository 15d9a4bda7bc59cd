channel_power_missing: the record holds no VDD current
* ============================================================================
* channel_power_missing.sp    a supply current dropped
* ============================================================================
.param ih0 = 100u ih1 = 60u ih2 = 40u il = 10u x1 = 0.05 x2 = 2.3
.include channel_supplies.inc

.control
set num_threads=1
save vddh vdd vddh#branch xdut.hold_en xdut.xota.x
tran 100n 1000u 0 500n
.include ../../benches/channel_measure.inc
.endc
.end
