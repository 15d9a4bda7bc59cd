* ============================================================================
* kpc_bias.spice    constant-gm bias, VDD-good clear, latch common mode
* ============================================================================
.subckt kpc_bias VDDH VDD VSS EN ENH ENHB IBOTA VLCM CLRH VGOOD

* ---------------------------------------------------------------------------
* constant-gm core, 10 uA
* ---------------------------------------------------------------------------
XMP1 nb   pb VDDH VDDH sg13_hv_pmos w=4u l=2u
XMP2 pb   pb VDDH VDDH sg13_hv_pmos w=4u l=2u
XMN1 nb   nb VSS  VSS  sg13_hv_nmos w=2u l=2u
* four times M1, so gm = 1/R sets the current
XMN2 pb   nb nsrc VSS  sg13_hv_nmos w=8u l=2u ng=4
XRS  nsrc VSS VSS rppd w=1u l=rsl
.param rsl=67u

* start-up
* su stays high until nb conducts, and pulls pb down meanwhile
XMS1 su   ENHB VDDH VDDH sg13_hv_pmos w=0.3u l=20u
XMS2 su   nb   VSS  VSS  sg13_hv_nmos w=2u l=0.45u
XMS3 pb   su   VSS  VSS  sg13_hv_nmos w=0.5u l=1u
XMS4 su   ENHB VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u

* enable
XMEP pb   ENH  VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XMEN nb   ENHB VSS  VSS  sg13_hv_nmos w=1u l=0.45u

* ---------------------------------------------------------------------------
* bias outputs
* ---------------------------------------------------------------------------
* OTA bias sink, a copy of M1
XMO1 IBOTA nb VSS VSS sg13_hv_nmos w=2u l=2u

* latch common mode VLCM = VDD/2, 3 uA from VDD
XRL1 VDD  VLCM VSS rhigh w=0.5u l=74u
XRL2 VLCM nlcm VSS rhigh w=0.5u l=74u
XMLE nlcm EN   VSS VSS sg13_lv_nmos w=1u l=0.13u
* reset-switch kickback reservoir
XCLC VLCM VSS cap_cmim w=36.5u l=36.5u

* ---------------------------------------------------------------------------
* VDD-good clear
* ---------------------------------------------------------------------------
* A long hv NMOS on VDD against a weak pull-up trips near 0.8 V. CLRH holds every
* level shifter open and VGOOD holds the sequencer in reset below that.
XMG1 vgd  VDD  VSS  VSS  sg13_hv_nmos w=0.3u l=4u
XMG2 vgd  VSS  VDDH VDDH sg13_hv_pmos w=0.15u l=60u
XMG3 vgb  vgd  VDDH VDDH sg13_hv_pmos w=1u  l=0.45u
XMG4 vgb  vgd  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XMG5 CLRH vgb  VDDH VDDH sg13_hv_pmos w=2u  l=0.45u
XMG6 CLRH vgb  VSS  VSS  sg13_hv_nmos w=1u  l=0.45u
* hv pull-down into the 1.2 V domain
XMG7 VGOOD CLRH VSS VSS  sg13_hv_nmos w=1u  l=0.45u
XMG8 VGOOD VSS  VDD VDD  sg13_lv_pmos w=0.15u l=4u

* wire loads
CWIB IBOTA VSS 30f
CWCL CLRH  VSS 100f
CWVG VGOOD VSS 10f
.ends kpc_bias
