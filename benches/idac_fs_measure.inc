* ============================================================================
* idac_fs_measure.inc    lowest and highest full scale over 0 V to 2.2 V
* ============================================================================
* IOUT is 6 mV above the source at full scale, so only points inside the range count
let iout_ua = i(vhold) * 1e6
let inside = (v(iout) ge 0) and (v(iout) le 2.2)
let count = mean(inside) * length(inside)
let high_mask = iout_ua * inside - 1e6 * (1 - inside)
let low_mask = iout_ua * inside + 1e6 * (1 - inside)

* range ends
meas dc fs_0v_ua find iout_ua when v(iout)=0
meas dc fs_2v2_ua find iout_ua when v(iout)=2.2

* A measure that failed leaves its vector undefined, and the condition false.
* A nan current fails every comparison.
let valid = 0
if (count ge 400) and (abs(fs_0v_ua) lt 1e5) and (abs(fs_2v2_ua) lt 1e5) and (abs(vecmin(low_mask)) lt 1e5) and (abs(vecmax(high_mask)) lt 1e5)
  let valid = 1
end
if valid = 0
  echo "Error: idac_fs: no full-scale current at an end of the range, or too few points inside it"
  quit 1
end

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
