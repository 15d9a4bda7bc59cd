idac_fs: kpc_idac full-scale current over the electrode range
* ============================================================================
* idac_fs.sp    IDAC full scale from 0 V to 2.2 V
* ============================================================================

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
VVDDH    vddh      0         {vddh}
VVSS     vss       0         0
IREF     iref      vss       10u
RREF     iref      vss       10meg

* ---------------------------------------------------------------------------
* Level-shifted controls, code 63
* ---------------------------------------------------------------------------
* Each control comes through its own kpc_ls from a 1.2 V logic high, as in
* the channel.
VVDD     vdd       0         {vdd}
RLOGIC   vdd       logic     1k
RCLR     clrh      vss       1k
XLSEN    vddh vdd vss logic clrh enh enhb kpc_ls
XLSC0    vddh vdd vss logic clrh on0 onb0 kpc_ls
XLSC1    vddh vdd vss logic clrh on1 onb1 kpc_ls
XLSC2    vddh vdd vss logic clrh on2 onb2 kpc_ls
XLSC3    vddh vdd vss logic clrh on3 onb3 kpc_ls
XLSC4    vddh vdd vss logic clrh on4 onb4 kpc_ls
XLSC5    vddh vdd vss logic clrh on5 onb5 kpc_ls
XLSC6    vddh vdd vss logic clrh on6 onb6 kpc_ls

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
XIDAC vddh vss iref iout enh enhb on0 on1 on2 on3 on4 on5 on6
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 kpc_idac

* ---------------------------------------------------------------------------
* Electrode held by a swept source
* ---------------------------------------------------------------------------
* The comparator switch and the pull-down drain put about 1 pF on WE.
VHOLD    hold      0         0
RHOLD    iout      hold      10
CWE      iout      vss       1p

.save v(iout) i(vhold)

.control
dc vhold -0.02 2.22 0.005
.include idac_fs_measure.inc
.endc

.end
