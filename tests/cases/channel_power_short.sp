channel_power_short: the run ends 530 us after recovery starts
* ============================================================================
* channel_power_short.sp    the window cut by the end of the run
* ============================================================================
.param ih0 = 100u ih1 = 60u ih2 = 40u il = 10u x1 = 0.05 x2 = 2.3
.include channel_supplies.inc

.control
set num_threads=1
tran 100n 700u 0 500n
.include ../../benches/channel_measure.inc
.endc
.end
