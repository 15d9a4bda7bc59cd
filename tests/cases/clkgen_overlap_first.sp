clkgen_overlap_first: S_2 closes 10 ns before S_S opens
* ============================================================================
* clkgen_overlap_first.sp    first gap negative, VDD 1.08 V
* ============================================================================
.param vdd = 1.08
.param phis = 60n phon = 65n s2on = 50n ndoff = 0.4n
.param phsh = 62n shon = 64n linoff = 0.35n
.param glitch = 0 glitch_at = 15u
.include clkgen_phases.inc

.control
set num_threads=1
tran 10n 60u 0 10n
.include ../../benches/clkgen_measure.inc
.endc
.end
