* kakpulseclamp comparator overstress with a large stored charge
* ============================================================================
* comp_stress.sp    thin-gate stress at WE - RE = 1.4 V
* ============================================================================

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
VVDD  vdd   0 {vdd}
VVDDH vddh  0 {vddh}

VVCM  vcms  0 0.825
RVCM  vcms  vcm 10
VVTH  vths  0 0.845
RVTH  vths  vth 1k
VLCM  lcms  0 {vdd/2}
RLCM  lcms  vlcm 200k
CLCM  vlcm  0 2p

* electrodes, WE = VCM + V_TR + x
RRE   vcm   re  200
VWE   wes   0   dc {0.825 + dwe}
.param dwe=1.4
RWE   wes   we  200

* ---------------------------------------------------------------------------
* phases, one sampling period from the sampling phase on
* ---------------------------------------------------------------------------
* CLK falls at 1 us. The run starts from the operating point with the
* top plates in reset and S_S closed.
VRST  rsts  0 pulse(0 {vdd} 50n 2n 2n 948n 10u)
VPHI  phss  0 pulse(0 {vdd} 50n 2n 2n 998n 10u)
VS2   s2s   0 pulse(0 {vdd} 1.1u 2n 2n 8.898u 10u)
VLAT  lats  0 pulse(0 {vdd} 1.3u 2n 2n 8.698u 10u)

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

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
* three sampling periods
.control
tran 1n 30u 0 2n
.include comp_stress_measure.inc
.endc
.end
