pulses_one_trip: the second pulse trips after the run ends
* ============================================================================
* pulses_one_trip.sp    the second trip missing
* ============================================================================
.param trip1 = 21.5u trip2 = 250u
.include pulses_record.inc

.control
set num_threads=1
tran 50n 600u 0 500n
.include ../../benches/pulses_measure.inc
.endc
.end
