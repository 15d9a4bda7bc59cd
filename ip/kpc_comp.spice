* ============================================================================
* kpc_comp.spice    sampled electrode comparator with StrongARM
* ============================================================================
.subckt kpc_comp VDDH VDD VSS WE RE VTH VCM VLCM PHIS PHISB S2 S2B RSTT LATCH TRIP

* ---------------------------------------------------------------------------
* sampling switches S_S and S_S'
* ---------------------------------------------------------------------------
* Long channels keep the bottom-plate edge slow when PHIS closes on a far
* electrode, so the top-plate reset can hold the top plate. The 30 to
* 130 kohm over the normal electrode range gives a time constant below
* 70 ns against the 950 ns sampling window.
XMSNA bpa PHIS  WE VSS  sg13_hv_nmos w=0.5u l=4u
XMSPA bpa PHISB WE VDDH sg13_hv_pmos w=0.5u l=4u
XMSNB bpb PHIS  RE VSS  sg13_hv_nmos w=0.5u l=4u
XMSPB bpb PHISB RE VDDH sg13_hv_pmos w=0.5u l=4u

* ---------------------------------------------------------------------------
* reference switches S_2
* ---------------------------------------------------------------------------
* VTH and VCM arrive through the equal RC filters of kpc_cref. Wider
* switches recover the LATCH kick faster, but at 4 um the bottom plates
* stepped so fast that the stress case took a top plate to -0.28 V.
XM2NA bpa S2  VTH VSS  sg13_hv_nmos w=0.5u l=1u
XM2PA bpa S2B VTH VDDH sg13_hv_pmos w=0.5u l=1u
XM2NB bpb S2  VCM VSS  sg13_hv_nmos w=0.5u l=1u
XM2PB bpb S2B VCM VDDH sg13_hv_pmos w=0.5u l=1u

* ---------------------------------------------------------------------------
* sampling capacitors C_SAP and C_SAP', top plate toward the latch
* ---------------------------------------------------------------------------
* 331 um^2 at 1.5 fF/um^2 for 500 fF
XCSA tpa bpa cap_cmim w=18.2u l=18.2u
XCSB tpb bpb cap_cmim w=18.2u l=18.2u

* top-plate reset
XMRA tpa RSTT VLCM VSS sg13_lv_nmos w=1u l=0.13u
XMRB tpb RSTT VLCM VSS sg13_lv_nmos w=1u l=0.13u

* top-plate clamps
* Followers from VLCM hold each top plate between 0 V and 1.1 V when the
* electrode sits far from the trip point. Near the trip point both top
* plates sit at VLCM, where each clamp leaks about 60 pA at tt. At ff_hot
* the opening of S_S pulls both plates 0.14 V below VLCM for 50 ns and the
* NMOS clamps conduct, worth 0.66 mV of sigma there; a 0.5u/2u clamp cut
* that but let the stress case take a top plate to -0.5 V.
XMCA VDD VLCM tpa VSS sg13_lv_nmos w=2u l=0.5u
XMCB VDD VLCM tpb VSS sg13_lv_nmos w=2u l=0.5u
XMDA VSS VLCM tpa VDD sg13_lv_pmos w=2u l=0.5u
XMDB VSS VLCM tpb VDD sg13_lv_pmos w=2u l=0.5u

* ---------------------------------------------------------------------------
* StrongARM, PMOS input
* ---------------------------------------------------------------------------
XIL latb LATCH VDD VSS sg13g2_inv_2

* Precharge is released about 0.3 ns after the tail turns on, and starts
* with the tail turning off, so the input pair never draws its channel
* charge from its drains below VSS.
XDL latd latb      VDD VSS sg13g2_dlygate4sd1_1
XOR rstb latb latd VDD VSS sg13g2_or2_2

* weak tail: about 10 ns of integration in weak inversion, slow kick on
* the top plates
XMT  tail latb VDD  VDD sg13_lv_pmos w=1u  l=0.5u

* input pair, four 4u/1u fingers a side for the common-centroid row
XM1A1 xa  tpa  tail VDD sg13_lv_pmos w=4u  l=1u
XM1A2 xa  tpa  tail VDD sg13_lv_pmos w=4u  l=1u
XM1A3 xa  tpa  tail VDD sg13_lv_pmos w=4u  l=1u
XM1A4 xa  tpa  tail VDD sg13_lv_pmos w=4u  l=1u
XM1B1 xb  tpb  tail VDD sg13_lv_pmos w=4u  l=1u
XM1B2 xb  tpb  tail VDD sg13_lv_pmos w=4u  l=1u
XM1B3 xb  tpb  tail VDD sg13_lv_pmos w=4u  l=1u
XM1B4 xb  tpb  tail VDD sg13_lv_pmos w=4u  l=1u

* latch
XM3A1 outa outb xa  VDD sg13_lv_pmos w=4u  l=0.5u
XM3A2 outa outb xa  VDD sg13_lv_pmos w=4u  l=0.5u
XM3B1 outb outa xb  VDD sg13_lv_pmos w=4u  l=0.5u
XM3B2 outb outa xb  VDD sg13_lv_pmos w=4u  l=0.5u
XM5A1 outa outb VSS VSS sg13_lv_nmos w=4u  l=1u
XM5A2 outa outb VSS VSS sg13_lv_nmos w=4u  l=1u
XM5B1 outb outa VSS VSS sg13_lv_nmos w=4u  l=1u
XM5B2 outb outa VSS VSS sg13_lv_nmos w=4u  l=1u

* precharge low
XMPXA xa   rstb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPXB xb   rstb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPOA outa rstb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPOB outb rstb VSS VSS sg13_lv_nmos w=1u l=0.13u

* output equaliser, so neither output is kicked below VSS through the latch
* gates when precharge starts
XMEQ  outa rstb outb VSS sg13_lv_nmos w=1u l=0.13u

* ---------------------------------------------------------------------------
* SR latch
* ---------------------------------------------------------------------------
* Inverters load both outputs equally in either state of the latch, so the
* trip point does not follow the previous decision.
XIA  sna   outa VDD VSS sg13g2_inv_1
XIB  snb   outb VDD VSS sg13g2_inv_1
XNDA TRIP  snb  tripb VDD VSS sg13g2_nand2_1
XNDB tripb sna  TRIP  VDD VSS sg13g2_nand2_1

.ends kpc_comp
