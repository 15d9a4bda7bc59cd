comp_stress_missing: the record holds no TAIL node
* ============================================================================
* comp_stress_missing.sp    a terminal dropped
* ============================================================================
VVDD vdd  0 1.08
VLCM vlcm 0 -0.5
VRST rstt 0 0.3

.subckt comp_top_plates
VTPA tpa  0 pwl(0 0.3 5u 0.75 10u 0.05 30u 0.4)
VTPB tpb  0 0.4
VXA  xa   0 0.5
VXB  xb   0 0.3
VTL  tailx 0 0.2
.ends
XDUT comp_top_plates

.control
set num_threads=1
tran 1n 30u 0 2n
.include ../../benches/comp_stress_measure.inc
.endc
.end
