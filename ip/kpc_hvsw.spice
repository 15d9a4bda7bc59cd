* ============================================================================
* kpc_hvsw.spice    electrode switch bank and hold capacitor
* ============================================================================
.subckt kpc_hvsw VDDH VSS WE RE VCM OTA VH ND SREG SRECM SLIN SLINB SH SHB SIDLE CC

* slewing pull-down ND
* 40 um gives about 40 ohm at ss_cold, well inside the 100 ohm budget
XMND WE ND VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8

* return electrode to VSS (stimulus)
* carries up to 630 uA of full-scale stimulus
XMREG RE SREG VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4

* return electrode to VCM
* source sits at 0.825 V, so it gets more width than ND for the same 100 ohm
XMRCM RE SRECM VCM VSS sg13_hv_nmos w=60u l=0.45u ng=12

* working electrode to VCM in IDLE and OFF
* sized like S_RECM, so a lost clock leaves WE recovering through the 2 kohm
* spread and not through the switches
XMIDL WE SIDLE VCM VSS sg13_hv_nmos w=60u l=0.45u ng=12

* clamp output switch S_LIN
XMLIN OTA SLIN WE VSS sg13_hv_nmos w=6u l=0.45u ng=2

* return of the OTA's compensation capacitor, switched with S_LIN
* WE steps by about -110 mV at the handover and by up to -0.48 V when S_LIN
* opens at the sink limit, and x takes about 0.9 of each step through C_C.
* A few kohm on puts the zero with 1.35 pF far above the crossing.
XMCCW CC SLIN  WE  VSS sg13_hv_nmos w=1u l=0.45u
XMCCV CC SLINB VCM VSS sg13_hv_nmos w=1u l=0.45u

* hold switch S_H and half-size dummy
* The dummy takes back half of the channel charge, so C_H keeps its sample.
XMSH  WE SH VH VSS sg13_hv_nmos w=1u l=0.45u
XMSHD VH SHB VH VSS sg13_hv_nmos w=0.5u l=0.45u

* hold capacitor C_H, 5 pF
XCH VH VSS cap_cmim w=57.7u l=57.7u

* wire loads
CWWE WE  VSS 50f
CWRE RE  VSS 50f
CWVH VH  VSS 10f
CWOT OTA VSS 20f
CWCC CC  VSS 5f
.ends kpc_hvsw
