* ============================================================================
* latch_offset_comparator.inc    comparator with a known trip point
* ============================================================================
* The input x = V(WE) - 0.845 V is compared with x0. From the LATCH midpoint
* at 401 ns the winning output grows as |x - x0| exp((t - 401 ns) / tau) in
* volts, so it reaches VDD/2 after tau ln(0.5 V / |x - x0|). TRIP is high
* below x0. A floor of 1 nV keeps a run at x0 deciding.
VVDD  vdd  0 1.2
VWE   wes  0 dc 0.845
RWE   wes  we 200
VLAT  latch 0 pwl(0 0 400n 0 {400n+latched*2n} {latched*1.2})

* Breakpoints every 25 ps through the decision keep the linear
* interpolation of meas well below a femtosecond.
VTCK  tick 0 pulse(0 1 395n 25p 25p 25p 100p)
RTCK  tick 0 1k

.subckt latch_model we vdd trip
BDX  dx   0 v = v(we) - 0.845 - x0
BG   g    0 v = (abs(v(dx)) + 1n) * exp(max(time - 401n, 0) / tau)
BOA  outa 0 v = v(dx) >= 0 ? v(vdd) * min(v(g), 1) : 0
BOB  outb 0 v = v(dx) >= 0 ? 0 : v(vdd) * min(v(g), 1)
BTR  trip 0 v = v(dx) >= 0 ? 0 : v(vdd)
.ends
XDUT we vdd trip latch_model
