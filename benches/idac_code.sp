idac_code: kpc_idac current at the bench code
* ============================================================================
* idac_code.sp    IDAC output current at code 13
* ============================================================================
.param code = 13
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}

* ---------------------------------------------------------------------------
* supplies and reference
* ---------------------------------------------------------------------------
VVDDH    vddh      0         {vddh}
VVDD     vdd       0         {vdd}
IREF     iref      0         10u
RREF     iref      0         10meg

* ---------------------------------------------------------------------------
* level-shifted controls
* ---------------------------------------------------------------------------
* The cells follow the sequencer's decoding: four binary cells from CODE[3:0],
* and of the three 16-LSB cells one for CODE[4], two for CODE[5], three for
* both.
VC0      pc0       0         {vdd * bit(code, 0)}
VC1      pc1       0         {vdd * bit(code, 1)}
VC2      pc2       0         {vdd * bit(code, 2)}
VC3      pc3       0         {vdd * bit(code, 3)}
VC4      pc4       0         {vdd * max(bit(code, 4), bit(code, 5))}
VC5      pc5       0         {vdd * bit(code, 5)}
VC6      pc6       0         {vdd * bit(code, 4) * bit(code, 5)}
RLOGIC   vdd       logic     1k
RCLR     clrh      0         1k
XLSEN    vddh vdd 0 logic clrh enh enhb kpc_ls
XLSC0    vddh vdd 0 pc0 clrh on0 onb0 kpc_ls
XLSC1    vddh vdd 0 pc1 clrh on1 onb1 kpc_ls
XLSC2    vddh vdd 0 pc2 clrh on2 onb2 kpc_ls
XLSC3    vddh vdd 0 pc3 clrh on3 onb3 kpc_ls
XLSC4    vddh vdd 0 pc4 clrh on4 onb4 kpc_ls
XLSC5    vddh vdd 0 pc5 clrh on5 onb5 kpc_ls
XLSC6    vddh vdd 0 pc6 clrh on6 onb6 kpc_ls

* ---------------------------------------------------------------------------
* device under test, output at mid-pulse
* ---------------------------------------------------------------------------
* WE rises from VSS to about 0.9 V during the bench pulse.
XIDAC vddh 0 iref iout enh enhb on0 on1 on2 on3 on4 on5 on6
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 kpc_idac
VHOLD    iout      0         0.45
CWE      iout      0         1p

.control
set num_threads=1
op
let i_code_ua = i(vhold)*1e6
print i_code_ua
.endc
.end
