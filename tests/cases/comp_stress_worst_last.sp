comp_stress_worst_last: 1.38 V from TAIL down to TPB, at VDD = 1.32 V
* ============================================================================
* comp_stress_worst_last.sp    worst pair last in the list, negative
* ============================================================================
* TAIL pulses to 1.5 V at 20 us while TPB sits at 0.12 V. TPA falls to its
* least, 0.2 V, at 5 us and peaks at 1.0 V at 15 us. Every other pair stays
* below 1.25 V.
VVDD vdd  0 1.32
VLCM vlcm 0 0.66
VRST rstt 0 0

.subckt comp_top_plates
VTPA tpa  0 pwl(0 0.9 5u 0.2 15u 1.0 30u 0.9)
VTPB tpb  0 0.12
VXA  xa   0 0.6
VXB  xb   0 0.2
VTL  tail 0 pwl(0 0.1 19.9u 0.1 20u 1.5 20.1u 0.1)
.ends
XDUT comp_top_plates

.control
set num_threads=1
tran 1n 30u 0 2n
.include ../../benches/comp_stress_measure.inc
.endc
.end
