pulses_second_later: trips 21.5 us and 23 us after recovery starts
* ============================================================================
* pulses_second_later.sp    the second pulse trips later
* ============================================================================
.param trip1 = 21.5u trip2 = 23u
.include pulses_record.inc

.control
set num_threads=1
tran 50n 600u 0 500n
.include ../../benches/pulses_measure.inc
.endc
.end
