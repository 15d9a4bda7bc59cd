clkgen_lost_early: CLKLOST high for 0.2 us just after the second rising edge
* ============================================================================
* clkgen_lost_early.sp    flag pulse while CLK runs, VDD 1.2 V
* ============================================================================
.param vdd = 1.2
.param phis = 60n phon = 65n s2on = 125n ndoff = 0.4n
.param phsh = 62n shon = 64n linoff = 0.35n
.param glitch = 1 glitch_at = 12.5u
.include clkgen_phases.inc

.control
set num_threads=1
tran 10n 60u 0 10n
.include ../../benches/clkgen_measure.inc
.endc
.end
