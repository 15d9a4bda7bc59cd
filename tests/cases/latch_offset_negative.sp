latch_offset_negative: trip point at -2.7 mV
* ============================================================================
* latch_offset_negative.sp    a negative offset, equal sides
* ============================================================================
.param x0 = -2.7m tau = 2n latched = 1
.include latch_offset_comparator.inc

.control
set num_threads=1
save v(vdd) v(trip) v(latch) v(xdut.outa) v(xdut.outb)
.include ../../benches/latch_offset_measure.inc
.endc
.end
