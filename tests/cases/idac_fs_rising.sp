idac_fs_rising: full scale from 630 uA at 0 V to 660 uA at 2.2 V
* ============================================================================
* idac_fs_rising.sp    lowest at the first end, highest at the last
* ============================================================================
.param i0 = 630u i1 = 660u
.include idac_fs_source.inc

.control
set num_threads=1
dc vhold -0.02 2.22 0.005
.include ../../benches/idac_fs_measure.inc
.endc
.end
