idac_fs_missing: the record holds no source current
* ============================================================================
* idac_fs_missing.sp    the current dropped
* ============================================================================
.param i0 = 630u i1 = 660u
.include idac_fs_source.inc
.save v(iout)

.control
set num_threads=1
dc vhold -0.02 2.22 0.005
.include ../../benches/idac_fs_measure.inc
.endc
.end
