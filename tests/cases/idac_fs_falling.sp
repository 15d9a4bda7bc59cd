idac_fs_falling: full scale from 660 uA at 0 V to 630 uA at 2.2 V
* ============================================================================
* idac_fs_falling.sp    highest at the first end, lowest at the last
* ============================================================================
.param i0 = 660u i1 = 630u
.include idac_fs_source.inc

.control
set num_threads=1
dc vhold -0.02 2.22 0.005
.include ../../benches/idac_fs_measure.inc
.endc
.end
