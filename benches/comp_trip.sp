comp_trip: systematic trip offset of kpc_comp alone
* ============================================================================
* comp_trip.sp    trip offset of the drawn comparator
* ============================================================================

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
VVDD  vdd   0 {vdd}
VVDDH vddh  0 {vddh}

* VCM gets the decoupling of a real reference; bare, a run at ss_cold
* stopped with "trouble with node vcm" during a decision.
VVCM  vcms  0 0.825
RVCM  vcms  vcm 10
CVCM  vcm   0   10p
VVTH  vths  0 0.845
RVTH  vths  vth 1k
VLCM  lcms  0 {vdd/2}
RLCM  lcms  vlcm 200k
CLCM  vlcm  0 2p

* the reference filters of kpc_cref, from the same kit devices
XRFA  vth   vthf 0 rhigh    w=0.5u  l=18.4u
XRFB  vcm   vcmf 0 rhigh    w=0.5u  l=18.4u
XCFA  vthf  0      cap_cmim w=36.5u l=36.5u
XCFB  vcmf  0      cap_cmim w=36.5u l=36.5u

* electrodes, WE = VCM + V_TR + x
RRE   vcm   re  200
VWE   wes   0   dc 0.845
RWE   wes   we  200

* ---------------------------------------------------------------------------
* phases, one sampling period from the sampling phase on
* ---------------------------------------------------------------------------
* CLK falls at 100 ns. The hv phases come through 1 kohm, about the output
* of the level shifters, with 2 ns edges.
VRST  rsts  0 pwl(0 {vdd} 100n {vdd} 102n 0)
VLAT  lats  0 pwl(0 0 400n 0 402n {vdd})
VPHI  phis  0 pwl(0 {vddh} 150n {vddh} 152n 0)
VPHB  phib  0 pwl(0 0 150n 0 152n {vddh})
VS2   s2s   0 pwl(0 0 200n 0 202n {vddh})
VS2B  s2bs  0 pwl(0 {vddh} 200n {vddh} 202n 0)

RRST  rsts  rsti 100
RLAT  lats  lati 100
RPHI  phis  phi  1k
RPHB  phib  phb  1k
RS2   s2s   s2   1k
RS2B  s2bs  s2b  1k

XBRST rstt  rsti vdd 0 sg13g2_buf_1
XBLAT latch lati vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* comparator and its load
* ---------------------------------------------------------------------------
XDUT  vddh vdd 0 we re vthf vcmf vlcm phi phb s2 s2b rstt latch trip kpc_comp
XBTR  tripo trip vdd 0 sg13g2_buf_1

.control
set num_threads=1
* tighter than the channel, so the trip point is within 0.003 mV of reltol=1e-5
option reltol=3e-5
save v(vdd) v(trip) v(latch) v(xdut.outa) v(xdut.outb)
.include latch_offset_measure.inc
.endc
.end
