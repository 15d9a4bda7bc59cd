latch_offset_missing: the record holds no OUTB
* ============================================================================
* latch_offset_missing.sp    an output dropped
* ============================================================================
.param x0 = 1.3m tau = 2n latched = 1
.include latch_offset_comparator.inc

.control
set num_threads=1
save v(vdd) v(trip) v(latch) v(xdut.outa)
.include ../../benches/latch_offset_measure.inc
.endc
.end
