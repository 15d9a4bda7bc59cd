latch_offset_no_latch: LATCH never rises
* ============================================================================
* latch_offset_no_latch.sp    the latch edge missing
* ============================================================================
.param x0 = 1.3m tau = 2n latched = 0
.include latch_offset_comparator.inc

.control
set num_threads=1
save v(vdd) v(trip) v(latch) v(xdut.outa) v(xdut.outb)
.include ../../benches/latch_offset_measure.inc
.endc
.end
