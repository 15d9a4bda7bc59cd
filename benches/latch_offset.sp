latch_offset: trip-point search of kpc_comp for one mismatch sample
* ============================================================================
* latch_offset.sp    comparator trip offset and decision time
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

* electrodes, WE = VCM + V_TR + x
RRE   vcm   re  200
VWE   wes   0   dc 0.845
RWE   wes   we  200

* ---------------------------------------------------------------------------
* phases, one sampling period from the sampling phase on
* ---------------------------------------------------------------------------
* CLK falls at 100 ns. The run starts from the operating point with the
* top plates in reset and S_S closed, so nothing settles before that edge.
VRST  rsts  0 pwl(0 {vdd} 100n {vdd} 102n 0)
VPHI  phss  0 pwl(0 {vdd} 150n {vdd} 152n 0)
VS2   s2s   0 pwl(0 0 200n 0 202n {vdd})
VLAT  lats  0 pwl(0 0 400n 0 402n {vdd})

RRST  rsts  rsti 100
RPHI  phss  phsi 100
RS2   s2s   s2i  100
RLAT  lats  lati 100

XBRST rstt  rsti vdd 0 sg13g2_buf_1
XBPHI phsl  phsi vdd 0 sg13g2_buf_1
XBS2  s2l   s2i  vdd 0 sg13g2_buf_1
XBLAT latch lati vdd 0 sg13g2_buf_1

XLPHI vddh vdd 0 phsl 0 phis phisb kpc_ls
XLS2  vddh vdd 0 s2l  0 s2   s2b   kpc_ls

* ---------------------------------------------------------------------------
* comparator and its load
* ---------------------------------------------------------------------------
XREF  0 vth vcm vthf vcmf kpc_cref
XDUT  vddh vdd 0 we re vthf vcmf vlcm phis phisb s2 s2b rstt latch trip kpc_comp
XBTR  tripo trip vdd 0 sg13g2_buf_1

.control
set num_threads=1
* Against reltol=1e-5 the trip point moved by up to 0.05 mV at 1e-4 and by
* 0.003 mV at 3e-5.
option reltol=3e-5
save v(vdd) v(trip) v(latch) v(xdut.outa) v(xdut.outb)
.include latch_offset_measure.inc
.endc
.end
