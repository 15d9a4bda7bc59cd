* ============================================================================
* kpc_idac.spice    6-bit hv PMOS stimulus current DAC
* ============================================================================
.subckt kpc_idac VDDH VSS IREF IOUT ENH ENHB ON0 ON1 ON2 ON3 ON4 ON5 ON6
+ ONB0 ONB1 ONB2 ONB3 ONB4 ONB5 ONB6

* ---------------------------------------------------------------------------
* Reference branch
* ---------------------------------------------------------------------------
* 16 um^2 for 0.55 % sigma(I)/I, W/L 4 for Vsd,sat near 0.33 V
XMREF    reference gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
* W/L 8 per unit, so full scale stays within 1 % up to IOUT = 2.43 V at ss, 2.97 V
XMREFC   gate      cascode   reference VDDH  sg13_hv_pmos  w=4u     l=0.5u

* About 41 kohm, so the cascode gate sits 0.38 V to 0.45 V below the unit gate
* and every unit at Vsd 0.42 V to 0.45 V, past its 0.33 V knee.
XRCAS    gate      cascode   VSS             rppd          w=0.5u   l=80u

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
* With ENH low the reference is opened, the unit gates are pulled to VDDH and
* IREF is tied to VSS, so an external sink draws nothing from VDDH.
XMEN     cascode   ENH       IREF      VSS   sg13_hv_nmos  w=2u     l=0.45u
XMPULL   gate      ENH       VDDH      VDDH  sg13_hv_pmos  w=1u     l=0.45u
XMTIE    IREF      ENHB      VSS       VSS   sg13_hv_nmos  w=1u     l=0.45u

* ---------------------------------------------------------------------------
* Cell 0, binary, 1 unit
* ---------------------------------------------------------------------------
XMU0_0   tail0     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u

* Series switch, not steering, so an off cell draws nothing. The NMOS half
* carries the cell near IOUT = 0 V, where the PMOS half saturates. Switch
* W/L per unit is 4.4 (PMOS) and 2.2 (NMOS), 48 mV at 2.2 V, ss and 0 C.
XMC0     drain0    cascode   tail0     VDDH  sg13_hv_pmos  w=4u     l=0.5u   ng=1
XMSP0    IOUT      ONB0      drain0    VDDH  sg13_hv_pmos  w=2u     l=0.45u  ng=1
XMSN0    IOUT      ON0       drain0    VSS   sg13_hv_nmos  w=1u     l=0.45u  ng=1

* ---------------------------------------------------------------------------
* Cell 1, binary, 2 units
* ---------------------------------------------------------------------------
XMU1_0   tail1     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU1_1   tail1     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u

XMC1     drain1    cascode   tail1     VDDH  sg13_hv_pmos  w=8u     l=0.5u   ng=2
XMSP1    IOUT      ONB1      drain1    VDDH  sg13_hv_pmos  w=4u     l=0.45u  ng=2
XMSN1    IOUT      ON1       drain1    VSS   sg13_hv_nmos  w=2u     l=0.45u  ng=2

* ---------------------------------------------------------------------------
* Cell 2, binary, 4 units
* ---------------------------------------------------------------------------
XMU2_0   tail2     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU2_1   tail2     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU2_2   tail2     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU2_3   tail2     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u

XMC2     drain2    cascode   tail2     VDDH  sg13_hv_pmos  w=16u    l=0.5u   ng=4
XMSP2    IOUT      ONB2      drain2    VDDH  sg13_hv_pmos  w=8u     l=0.45u  ng=4
XMSN2    IOUT      ON2       drain2    VSS   sg13_hv_nmos  w=4u     l=0.45u  ng=4

* ---------------------------------------------------------------------------
* Cell 3, binary, 8 units
* ---------------------------------------------------------------------------
XMU3_0   tail3     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU3_1   tail3     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU3_2   tail3     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU3_3   tail3     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU3_4   tail3     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU3_5   tail3     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU3_6   tail3     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU3_7   tail3     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u

XMC3     drain3    cascode   tail3     VDDH  sg13_hv_pmos  w=32u    l=0.5u   ng=8
XMSP3    IOUT      ONB3      drain3    VDDH  sg13_hv_pmos  w=16u    l=0.45u  ng=8
XMSN3    IOUT      ON3       drain3    VSS   sg13_hv_nmos  w=8u     l=0.45u  ng=8

* ---------------------------------------------------------------------------
* Cell 4, thermometer, 16 units
* ---------------------------------------------------------------------------
XMU4_0   tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_1   tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_2   tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_3   tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_4   tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_5   tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_6   tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_7   tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_8   tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_9   tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_10  tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_11  tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_12  tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_13  tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_14  tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU4_15  tail4     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u

XMC4     drain4    cascode   tail4     VDDH  sg13_hv_pmos  w=64u    l=0.5u   ng=16
XMSP4    IOUT      ONB4      drain4    VDDH  sg13_hv_pmos  w=32u    l=0.45u  ng=16
XMSN4    IOUT      ON4       drain4    VSS   sg13_hv_nmos  w=16u    l=0.45u  ng=16

* ---------------------------------------------------------------------------
* Cell 5, thermometer, 16 units
* ---------------------------------------------------------------------------
XMU5_0   tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_1   tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_2   tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_3   tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_4   tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_5   tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_6   tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_7   tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_8   tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_9   tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_10  tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_11  tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_12  tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_13  tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_14  tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU5_15  tail5     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u

XMC5     drain5    cascode   tail5     VDDH  sg13_hv_pmos  w=64u    l=0.5u   ng=16
XMSP5    IOUT      ONB5      drain5    VDDH  sg13_hv_pmos  w=32u    l=0.45u  ng=16
XMSN5    IOUT      ON5       drain5    VSS   sg13_hv_nmos  w=16u    l=0.45u  ng=16

* ---------------------------------------------------------------------------
* Cell 6, thermometer, 16 units
* ---------------------------------------------------------------------------
XMU6_0   tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_1   tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_2   tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_3   tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_4   tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_5   tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_6   tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_7   tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_8   tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_9   tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_10  tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_11  tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_12  tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_13  tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_14  tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u
XMU6_15  tail6     gate      VDDH      VDDH  sg13_hv_pmos  w=8u     l=2u

XMC6     drain6    cascode   tail6     VDDH  sg13_hv_pmos  w=64u    l=0.5u   ng=16
XMSP6    IOUT      ONB6      drain6    VDDH  sg13_hv_pmos  w=32u    l=0.45u  ng=16
XMSN6    IOUT      ON6       drain6    VSS   sg13_hv_nmos  w=16u    l=0.45u  ng=16

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
CWGATE   gate      VSS       20f
CWCAS    cascode   VSS       20f
CWOUT    IOUT      VSS       30f
CWT0     tail0     VSS       2f
CWD0     drain0    VSS       2f
CWT1     tail1     VSS       2f
CWD1     drain1    VSS       2f
CWT2     tail2     VSS       3f
CWD2     drain2    VSS       3f
CWT3     tail3     VSS       4f
CWD3     drain3    VSS       4f
CWT4     tail4     VSS       6f
CWD4     drain4    VSS       6f
CWT5     tail5     VSS       6f
CWD5     drain5    VSS       6f
CWT6     tail6     VSS       6f
CWD6     drain6    VSS       6f

.ends kpc_idac
