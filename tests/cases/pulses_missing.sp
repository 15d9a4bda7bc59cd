pulses_missing: the record holds no TRIP
* ============================================================================
* pulses_missing.sp    the trip output dropped
* ============================================================================
.param trip1 = 21.5u trip2 = 23u
.include pulses_record.inc

.control
set num_threads=1
save xdut.hold_en
tran 50n 600u 0 500n
.include ../../benches/pulses_measure.inc
.endc
.end
