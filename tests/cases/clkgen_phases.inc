* ============================================================================
* clkgen_phases.inc    phase generator outputs with known delays
* ============================================================================
* CLK crosses VDD/2 rising at 2, 12 and 22 us and falling at 3, 13 and
* 23 us, then stays low. Every edge lasts 1 ns and crosses VDD/2 at its
* middle, at the delay named after the CLK edge it follows.
VCK ck 0 pwl(0 0 1.9995u 0 2.0005u {vdd} 2.9995u {vdd} 3.0005u 0
+ 11.9995u 0 12.0005u {vdd} 12.9995u {vdd} 13.0005u 0
+ 21.9995u 0 22.0005u {vdd} 22.9995u {vdd} 23.0005u 0)
VDD vdd 0 {vdd}

* on after CLK rises, off after it falls
VPHS phisc  0 pulse(0 {vdd} {2u+phon-0.5n} 1n 1n {1u+phis-phon-1n} 10u)
VPHH phishc 0 pulse(0 {vdd} {2u+shon-0.5n} 1n 1n {1u+phsh-shon-1n} 10u)

* on after CLK falls, off after it rises again
VS2  s2     0 pulse(0 {vdd} {3u+s2on-0.5n} 1n 1n {9u-s2on+5n-1n} 10u)
VLAT latch  0 pulse(0 {vdd} {3u+355n-0.5n} 1n 1n {9u-355n+7n-1n} 10u)
VND  ndon   0 pulse(0 {vdd} {3u+600n-0.5n} 1n 1n {9u-600n+ndoff-1n} 10u)
VLIN linonc 0 pulse(0 {vdd} {3u+126n-0.5n} 1n 1n {9u-126n+linoff-1n} 10u)
VSTR strobe 0 pulse(0 {vdd} {3u+480n-0.5n} 1n 1n {120n-1n} 10u)

* CLKLOST glitches at 5 us, before the second rising edge, rises to glitch
* times VDD for 0.2 us from glitch_at, and rises 18.5 us after the last CLK
* edge.
VLST clklost 0 pwl(0 0 4.9995u 0 5.0005u {vdd} 5.1995u {vdd} 5.2005u 0
+ {glitch_at-0.5n} 0 {glitch_at+0.5n} {glitch*vdd} {glitch_at+199.5n} {glitch*vdd}
+ {glitch_at+200.5n} 0
+ 41.4995u 0 41.5005u {vdd})

* TA is 95 % of VDD at the last edge and 60 % when LOST rises at 37 us, TB
* is 90 % at the third rise. LOST also glitches at 8 us.
.subckt clkgen_timer
VTA tmra 0 pwl(0 0 22u {0.3*vdd} 23u {0.95*vdd} 37u {0.6*vdd} 60u {0.025*vdd})
VTB tmrb 0 pwl(0 0 22u {0.9*vdd} 23u {0.1*vdd} 60u {0.1*vdd})
VLS lost 0 pwl(0 0 7.9995u 0 8.0005u {vdd} 8.1995u {vdd} 8.2005u 0
+ 36.9995u 0 37.0005u {vdd})
.ends
XC clkgen_timer
