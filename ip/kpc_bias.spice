* ============================================================================
* kpc_bias.spice    constant-gm bias, VDD-good clear, latch common mode
* ============================================================================
.subckt kpc_bias VDDH VDD VSS EN ENH ENHB IBOTA VLCM CLRH VGOOD

* ---------------------------------------------------------------------------
* constant-gm core, 5.7 uA at tt
* ---------------------------------------------------------------------------
XMP1 nb   pb VDDH VDDH sg13_hv_pmos w=4u l=2u
XMP2 pb   pb VDDH VDDH sg13_hv_pmos w=4u l=2u
XMN1 nb   nb VSS  VSS  sg13_hv_nmos w=2u l=2u
* four times M1, so gm = 1/R sets the current
XMN2 pb   nb nsrc VSS  sg13_hv_nmos w=8u l=2u ng=4
XRS  nsrc VSS VSS rppd w=1u l=rsl
.param rsl=103u

* start-up
* su stays high until nb conducts, and pulls pb down meanwhile. The pull-up is
* a stack of four long devices, so it costs about 0.3 uA once the core runs.
XMS1A su   ENHB s1   VDDH sg13_hv_pmos w=0.3u l=10u
XMS1B s1   ENHB s2   VDDH sg13_hv_pmos w=0.3u l=10u
XMS1C s2   ENHB s3   VDDH sg13_hv_pmos w=0.3u l=10u
XMS1D s3   ENHB VDDH VDDH sg13_hv_pmos w=0.3u l=10u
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
* An hv NMOS on VDD against a weak hv PMOS pull-up, the same fight as a kpc_ls
* pull-down against its load, with the NMOS favoured several times more. VDD
* good is then seen about 0.1 V below the VDD at which a shifter with a high
* input flips against CLRH, at every process, temperature and VDDH crossing.
* The NMOS is short so that it tracks the shifter over temperature.
* CLRH holds every level shifter open and VGOOD holds the sequencer in reset.
XMG1 vgd  VDD  VSS  VSS  sg13_hv_nmos w=0.45u l=1u
XMG2A vgd  VSS  g1   VDDH sg13_hv_pmos w=0.3u l=10u
XMG2B g1   VSS  g2   VDDH sg13_hv_pmos w=0.3u l=10u
XMG2C g2   VSS  g3   VDDH sg13_hv_pmos w=0.3u l=10u
XMG2D g3   VSS  g4   VDDH sg13_hv_pmos w=0.3u l=10u
XMG2E g4   VSS  g5   VDDH sg13_hv_pmos w=0.3u l=10u
XMG2F g5   VSS  g6   VDDH sg13_hv_pmos w=0.3u l=10u
XMG2G g6   VSS  g7   VDDH sg13_hv_pmos w=0.3u l=10u
XMG2H g7   VSS  VDDH VDDH sg13_hv_pmos w=0.3u l=10u
* Both caps hold the clear up while VDDH ramps, which the slow pull-up alone
* cannot.
XCGD vgd  VDDH cap_cmim w=10u l=10u
XCCL CLRH VDDH cap_cmim w=20u l=20u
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
