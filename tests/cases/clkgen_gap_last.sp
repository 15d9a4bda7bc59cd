clkgen_gap_last: S_H on 63.65 ns after S_LIN off, the least gap
* ============================================================================
* clkgen_gap_last.sp    least gap last of the four, VDD 1.2 V
* ============================================================================
.param vdd = 1.2
.param phis = 60n phon = 65n s2on = 125n ndoff = 0.4n
.param phsh = 62n shon = 64n linoff = 0.35n
.param glitch = 0 glitch_at = 15u
.include clkgen_phases.inc

.control
set num_threads=1
tran 10n 60u 0 10n
.include ../../benches/clkgen_measure.inc
.endc
.end
