loop_missing: the record holds no BVH node
* ============================================================================
* loop_missing.sp    the held node dropped
* ============================================================================
* The stimulus of the other cases with the held node under another name.
.param p  = 0.3
.param a  = 20m
.param r  = 0.5m
.param cm = 0.825
.param settle = 0
.csparam settle = {settle}
VCM  vcm 0 {cm}
VBVX bvx 0 pwl(0 {cm+0.2} 1u {cm+0.2} 1.001u {cm+r+a} 42u {cm+r+a})
RBVX bvx 0 1meg

.control
set num_threads=1
tran 10n 42u 0 20n
.include ../../benches/loop_measure.inc
.endc
.end
