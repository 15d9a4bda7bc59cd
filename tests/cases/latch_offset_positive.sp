latch_offset_positive: trip point at +1.3 mV
* ============================================================================
* latch_offset_positive.sp    the run below the estimate decides slower
* ============================================================================
.param x0 = 1.3m tau = 2n latched = 1
.include latch_offset_comparator.inc

.control
set num_threads=1
save v(vdd) v(trip) v(latch) v(xdut.outa) v(xdut.outb)
.include ../../benches/latch_offset_measure.inc
.endc
.end
