* ============================================================================
* kpc_ota.spice    clamp OTA, sink current set by held error
* ============================================================================
.subckt kpc_ota VDDH VSS INP INN OUT IBN ENH ENHB CC

* ---------------------------------------------------------------------------
* bias stack
* ---------------------------------------------------------------------------
* PMOS unit is 4u/2u, at 2.9 uA with the tt bias. The two stacked Vgs leave
* IBN above 1.1 V for the kpc_bias sink at ss_cold.
XMPB1 pb   pb   VDDH VDDH sg13_hv_pmos w=8u  l=2u ng=2
XMPB2 pc   pc   pb   pb   sg13_hv_pmos w=16u l=1u ng=2
XMNBE pc   ENH  IBN  VSS  sg13_hv_nmos w=2u  l=0.45u

* enable
XMPE1 pb   ENH  VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XMPE2 pc   ENH  VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XMNE1 x    ENHB VSS  VSS  sg13_hv_nmos w=1u l=0.45u

* ---------------------------------------------------------------------------
* first stage
* ---------------------------------------------------------------------------
* tail, two units, equal to the bias current
XMPT  tail pb   VDDH VDDH sg13_hv_pmos w=8u l=2u ng=2

* input pair, 120 um^2 each for 0.6 mV of pair offset
XMP1  d1   INP  tail tail sg13_hv_pmos w=40u l=3u ng=4
XMP2  x    INN  tail tail sg13_hv_pmos w=40u l=3u ng=4

* mirror load, long for low gm/Id, 40 um^2 each
XMN3  d1   d1   VSS  VSS  sg13_hv_nmos w=4u l=10u
XMN4  x    d1   VSS  VSS  sg13_hv_nmos w=4u l=10u

* Gain-setting load from x to the diode node, a 16-leg rppd serpentine. It
* carries no current at balance, so it leaves the offset alone and sets A1
* near gm1*R1/2. rppd keeps the corner spread of G inside 2 to 6.8 mS.
XR1   x    d1   VSS  rppd w=0.5u l=107.5u b=15

* Miller compensation, 1.35 pF
* CC is returned by the switch bank: to WE while S_LIN is closed, to VCM
* otherwise, so the ND edges of SLEW never reach x. The value puts the loop
* crossing near 1 MHz, below the pole of S_H and C_H.
XCC   x    CC   cap_cmim w=30u l=30u

* ---------------------------------------------------------------------------
* class-A output
* ---------------------------------------------------------------------------
* sink, W/L of 14.35 mirror loads
* OUT falls to VSS while S_LIN is open, and the triode gate-drain charge
* returns to x at every S_LIN closure, so L is short. The 0.35 unit above 14
* trims the systematic offset at tt.
XMN5  OUT  x    VSS  VSS  sg13_hv_nmos w=11.48u l=2u ng=4

* cascoded source, 14 units, 40 uA at tt and 32 uA at ss_cold
XMPO1 nc   pb   VDDH VDDH sg13_hv_pmos w=56u  l=2u ng=14
XMPO2 OUT  pc   nc   nc   sg13_hv_pmos w=112u l=1u ng=14

* wire loads
CWX   x    VSS  5f
CWD1  d1   VSS  5f
CWPB  pb   VSS  10f
CWPC  pc   VSS  10f
CWOUT OUT  VSS  20f
CWIBN IBN  VSS  20f
.ends kpc_ota
