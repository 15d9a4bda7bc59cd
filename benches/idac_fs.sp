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

* IOUT is 6 mV above the source at full scale, so only points inside the range count
let iout_ua = i(vhold) * 1e6
let inside = (v(iout) ge 0) and (v(iout) le 2.2)
let count = mean(inside) * length(inside)
let high_mask = iout_ua * inside - 1e6 * (1 - inside)
let low_mask = iout_ua * inside + 1e6 * (1 - inside)

* range ends
let fs_0v_ua = -1
let fs_2v2_ua = -1
meas dc fs_0v_ua find iout_ua when v(iout)=0
meas dc fs_2v2_ua find iout_ua when v(iout)=2.2

if (fs_0v_ua lt 0) or (fs_2v2_ua lt 0) or (count lt 400)
  echo "Error: idac_fs found no full-scale current at an end of the range"
else
  let fs_min_ua = vecmin(low_mask)
  let fs_max_ua = vecmax(high_mask)
  if fs_0v_ua lt fs_min_ua
    let fs_min_ua = fs_0v_ua
  end
  if fs_2v2_ua lt fs_min_ua
    let fs_min_ua = fs_2v2_ua
  end
  if fs_0v_ua gt fs_max_ua
    let fs_max_ua = fs_0v_ua
  end
  if fs_2v2_ua gt fs_max_ua
    let fs_max_ua = fs_2v2_ua
  end
  echo "fs_min_ua = $&fs_min_ua"
  echo "fs_max_ua = $&fs_max_ua"
  echo "fs_0v_ua = $&fs_0v_ua"
  echo "fs_2v2_ua = $&fs_2v2_ua"
end
.endc

.end
