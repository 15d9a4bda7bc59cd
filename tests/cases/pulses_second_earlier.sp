pulses_second_earlier: trips 21.5 us and 11.5 us after recovery starts
* ============================================================================
* pulses_second_earlier.sp    the second pulse trips earlier
* ============================================================================
.param trip1 = 21.5u trip2 = 11.5u
.include pulses_record.inc

.control
set num_threads=1
tran 50n 600u 0 500n
.include ../../benches/pulses_measure.inc
.endc
.end
