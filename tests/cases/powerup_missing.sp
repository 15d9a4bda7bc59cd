powerup_missing: the record holds no ONB6 gate
* ============================================================================
* powerup_missing.sp    a switch gate dropped
* ============================================================================
.param ndpeak = 0.35 onbdip = 0.2 tclear = 66u iwe = 1u twe = 45u
.include powerup_gates.inc
.save v(vddh) v(vdd) i(vqwe) v(xdut.clrh) v(xdut.nd_h) v(xdut.sreg_h) v(xdut.srecm_h) v(xdut.slin_h)
+ v(xdut.sidle_h) v(xdut.sh_h) v(xdut.phisc_h) v(xdut.phisc_hb) v(xdut.on0) v(xdut.on1) v(xdut.on2)
+ v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.onb0) v(xdut.onb1) v(xdut.onb2) v(xdut.onb3)
+ v(xdut.onb4) v(xdut.onb5)

.control
set num_threads=1
tran 20n 110u 0 200n
.include ../../benches/powerup_measure.inc
.endc
.end
