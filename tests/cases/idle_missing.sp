idle_missing: the record holds no TW node
* ============================================================================
* idle_missing.sp    a load node dropped
* ============================================================================
.param vs = 0.05m v1 = 0.3m v2 = 0.1m tlost = 45u
.include idle_record.inc
* the node under another name
VSPX twx tw 0
.control
set num_threads=1
save we re twx tr xdut.clklost
tran 100n 1m 0 2u
.include ../../benches/idle_measure.inc
.endc
.end
