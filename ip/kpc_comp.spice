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
* VTH and VCM arrive through the equal RC filters of kpc_cref.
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
* plates sit at VLCM, where each clamp leaks about 60 pA at tt.
XMCA VDD VLCM tpa VSS sg13_lv_nmos w=2u l=0.5u
XMCB VDD VLCM tpb VSS sg13_lv_nmos w=2u l=0.5u
XMDA VSS VLCM tpa VDD sg13_lv_pmos w=2u l=0.5u
XMDB VSS VLCM tpb VDD sg13_lv_pmos w=2u l=0.5u

* ---------------------------------------------------------------------------
* StrongARM, PMOS input
* ---------------------------------------------------------------------------
XIL latb LATCH VDD VSS sg13g2_inv_2

* Precharge is released about 0.3 ns after the tail turns on, and starts
* with the tail turning off. The input pair draws its channel charge from
* its drains, which dipped 0.3 V below VSS when both edges came together.
XDL latd latb      VDD VSS sg13g2_dlygate4sd1_1
XOR rstb latb latd VDD VSS sg13g2_or2_2

* input pair 16 um^2 each, 0.8 mV sigma at the gates
XMT  tail latb VDD  VDD sg13_lv_pmos w=4u  l=0.13u ng=2
XM1A xa   tpa  tail VDD sg13_lv_pmos w=16u l=1u    ng=4
XM1B xb   tpb  tail VDD sg13_lv_pmos w=16u l=1u    ng=4
XM3A outa outb xa   VDD sg13_lv_pmos w=4u  l=0.5u
XM3B outb outa xb   VDD sg13_lv_pmos w=4u  l=0.5u
XM5A outa outb VSS  VSS sg13_lv_nmos w=2u  l=0.5u
XM5B outb outa VSS  VSS sg13_lv_nmos w=2u  l=0.5u

* precharge low
XMPXA xa   rstb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPXB xb   rstb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPOA outa rstb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPOB outb rstb VSS VSS sg13_lv_nmos w=1u l=0.13u

* output equaliser
* The falling output kicked the other one 0.12 V below VSS through the
* latch gates at the start of precharge.
XMEQ  outa rstb outb VSS sg13_lv_nmos w=1u l=0.13u

* ---------------------------------------------------------------------------
* SR latch
* ---------------------------------------------------------------------------
XNRA TRIP  outa tripb VDD VSS sg13g2_nor2_1
XNRB tripb outb TRIP  VDD VSS sg13g2_nor2_1

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
CWBPA bpa  VSS 10f
CWBPB bpb  VSS 10f
CWTPA tpa  VSS 5f
CWTPB tpb  VSS 5f
CWXA  xa   VSS 2f
CWXB  xb   VSS 2f
CWOA  outa VSS 2f
CWOB  outb VSS 2f
CWTR  TRIP VSS 20f
.ends kpc_comp
