startup_missing: the record holds no flip-test output
* ============================================================================
* startup_missing.sp    a node dropped
* ============================================================================
.param ia_fin = 5.7u ib_fin = 5.7u fall_a = 3u rise_b = 1u tgood = 50u tflip = 58u
.include startup_record.inc

.control
set num_threads=1
save vma#branch vmb#branch ena enb vddh vddc clrhc
tran 20n 100u 0 20n
.include ../../benches/startup_measure.inc
.endc
.end
