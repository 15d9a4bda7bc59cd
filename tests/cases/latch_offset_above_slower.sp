latch_offset_above_slower: trip point at +0.7 mV
* ============================================================================
* latch_offset_above_slower.sp    the run above the estimate decides slower
* ============================================================================
.param x0 = 0.7m tau = 2n latched = 1
.include latch_offset_comparator.inc

.control
set num_threads=1
save v(vdd) v(trip) v(latch) v(xdut.outa) v(xdut.outb)
.include ../../benches/latch_offset_measure.inc
.endc
.end
