channel_power_rise: 211.5 uW in recovery, x highest first
* ============================================================================
* channel_power_rise.sp    supply rising in the window, x high then low
* ============================================================================
.param ih0 = 20u ih1 = 30u ih2 = 80u il = 25u x1 = 2.24 x2 = 0.049
.include channel_supplies.inc

.control
set num_threads=1
tran 100n 1000u 0 500n
.include ../../benches/channel_measure.inc
.endc
.end
