loop_margin_missing: the return node is not in the record
* ============================================================================
* loop_margin_missing.sp    phase margin with AVH dropped
* ============================================================================
.param k = 1000
VINJ ainp 0  dc 0 ac 1
EK   b    0  ainp 0 {-k}
R1   b    c  1k
C1   c    0  1u
EB   d    0  c 0 1
R2   d    avx 1k
C2   avx  0  1n

.control
set num_threads=1
ac dec 20 10m 100meg
.include ../../benches/loop_margin_measure.inc
.endc
.end
