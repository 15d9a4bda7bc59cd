idac_fs_short: the sweep starts at 0.1 V
* ============================================================================
* idac_fs_short.sp    the 0 V end missing
* ============================================================================
.param i0 = 630u i1 = 660u
.include idac_fs_source.inc

.control
set num_threads=1
dc vhold 0.1 2.22 0.005
.include ../../benches/idac_fs_measure.inc
.endc
.end
