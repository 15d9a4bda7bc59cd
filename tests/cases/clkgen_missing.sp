clkgen_missing: the record holds no timer LOST node
* ============================================================================
* clkgen_missing.sp    the timer flag dropped
* ============================================================================
.param vdd = 1.2
.param phis = 60n phon = 65n s2on = 125n ndoff = 0.4n
.param phsh = 62n shon = 64n linoff = 0.35n
.param glitch = 0 glitch_at = 15u
.include clkgen_phases.inc
.save v(vdd) v(ck) v(phisc) v(s2) v(latch) v(strobe) v(ndon) v(phishc) v(linonc) v(clklost) v(xc.tmra) v(xc.tmrb)

.control
set num_threads=1
tran 10n 60u 0 10n
.include ../../benches/clkgen_measure.inc
.endc
.end
