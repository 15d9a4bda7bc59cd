* ============================================================================
* stopclk_record.inc    electrode and flags of a lost-clock run
* ============================================================================
* V_C is shared equally by the two double layers, with 50 mV across the
* spread resistance. It dips to e before the pulse, holds 0.4 V from the
* pulse to t0 = 170 us, and after t0 dips to d1 at 220 us and to d2 at
* 400 us before it rests at vend.
VRE re 0 0.825
VDR tr re pwl(0 0 20u 0 25u {e/2} 30u 0 50u 0 60u 0.2 170u 0.2 190u {vend/2}
+ 210u {vend/2} 220u {d1/2} 230u {vend/2} 390u {vend/2} 400u {d2/2} 410u {vend/2} 800u {vend/2})
VSP tw tr 0.05
VDW we tw pwl(0 0 20u 0 25u {e/2} 30u 0 50u 0 60u 0.2 170u 0.2 190u {vend/2}
+ 210u {vend/2} 220u {d1/2} 230u {vend/2} 390u {vend/2} 400u {d2/2} 410u {vend/2} 800u {vend/2})
RLOAD we 0 1meg

* HOLD_EN rises at t0 and CLKLOST at tlost, both with 10 ns edges.
.subckt stopclk_flags
VHOLD hold_en 0 pwl(0 0 169.995u 0 170.005u 1.2)
RHOLD hold_en 0 1meg
VLOST clklost 0 pwl(0 0 {tlost-5n} 0 {tlost+5n} 1.2)
RLOST clklost 0 1meg
.ends
XDUT stopclk_flags
