comp_stress_worst_first: 1.25 V from TPA to VLCM, at VDD = 1.08 V
* ============================================================================
* comp_stress_worst_first.sp    worst pair first in the list
* ============================================================================
* TPA peaks at 0.75 V at 5 us against VLCM at -0.5 V, and falls to its
* least, 0.05 V, at 10 us. Every other pair stays below 1 V.
VVDD vdd  0 1.08
VLCM vlcm 0 -0.5
VRST rstt 0 0.3

.subckt comp_top_plates
VTPA tpa  0 pwl(0 0.3 5u 0.75 10u 0.05 30u 0.4)
VTPB tpb  0 0.4
VXA  xa   0 0.5
VXB  xb   0 0.3
VTL  tail 0 0.2
.ends
XDUT comp_top_plates

.control
set num_threads=1
tran 1n 30u 0 2n
.include ../../benches/comp_stress_measure.inc
.endc
.end
