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
VENH     enh_drive   0       {vddh}
VENHB    enhb_drive  0       0
VON      on_drive    0       {vddh}
VONB     onb_drive   0       0
RENH     enh_drive   enh     1k
RENHB    enhb_drive  enhb    1k
RON0     on_drive    on0     1k
RON1     on_drive    on1     1k
RON2     on_drive    on2     1k
RON3     on_drive    on3     1k
RON4     on_drive    on4     1k
RON5     on_drive    on5     1k
RON6     on_drive    on6     1k
RONB0    onb_drive   onb0    1k
RONB1    onb_drive   onb1    1k
RONB2    onb_drive   onb2    1k
RONB3    onb_drive   onb3    1k
RONB4    onb_drive   onb4    1k
RONB5    onb_drive   onb5    1k
RONB6    onb_drive   onb6    1k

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
