channel_power_step: 177 uW in recovery, x lowest first
* ============================================================================
* channel_power_step.sp    supply steps inside the window, x low then high
* ============================================================================
.param ih0 = 100u ih1 = 60u ih2 = 40u il = 10u x1 = 0.05 x2 = 2.3
.include channel_supplies.inc

.control
set num_threads=1
tran 100n 1000u 0 500n
.include ../../benches/channel_measure.inc
.endc
.end
