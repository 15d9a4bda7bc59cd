* ============================================================================
* powerup_gates.inc    supplies, clear and switch gates at power-up
* ============================================================================
* VDDH ramps from 1 to 11 us and VDD from 61 to 71 us. The clear follows
* VDDH and releases at tclear. Every NMOS gate rests at 0.1 V and every
* PMOS gate 0.05 V below VDDH. ND_H peaks at ndpeak at 5 us and ONB6 dips
* by onbdip at 30 us, and ND_H is driven to VDDH from 75 us.
VVDDH vddh 0 pwl(0 0 1u 0 11u 3.3)
VVDD  vdd  0 pwl(0 0 61u 0 71u 1.2)

.subckt powerup_gates vddh
VCLR clrh 0 pwl(0 0 1u 0 11u 3.3 {tclear-10n} 3.3 {tclear+10n} 0)
VND  nd_h 0 pwl(0 0.1 4u 0.1 5u {ndpeak} 6u 0.1 74.9u 0.1 75u 3.3)
VREG sreg_h   0 0.1
VRCM srecm_h  0 0.1
VLIN slin_h   0 0.1
VIDL sidle_h  0 0.1
VSH  sh_h     0 0.1
VPS  phisc_h  0 0.1
VPSB phisc_hb vddh -0.05
VON0 on0 0 0.1
VON1 on1 0 0.1
VON2 on2 0 0.1
VON3 on3 0 0.1
VON4 on4 0 0.1
VON5 on5 0 0.1
VON6 on6 0 0.1
VOB0 onb0 vddh -0.05
VOB1 onb1 vddh -0.05
VOB2 onb2 vddh -0.05
VOB3 onb3 vddh -0.05
VOB4 onb4 vddh -0.05
VOB5 onb5 vddh -0.05
VOB6 onb6 vddh pwl(0 -0.05 29u -0.05 30u {-onbdip} 31u -0.05)
.ends
XDUT vddh powerup_gates

* iwe flows into WE from 40 us to twe
IWE  0 wed pwl(0 0 39.99u 0 40u {iwe} {twe} {iwe} {twe+10n} 0)
VQWE wed we 0
RWE  we 0 1k
