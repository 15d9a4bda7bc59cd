* ============================================================================
* comp_stress_measure.inc    largest voltage across a thin device
* ============================================================================
* Every pair of terminals of the thin devices that the top plates reach is
* checked: reset switches, clamps and the input pair.
let tpa = v(xdut.tpa)
let tpb = v(xdut.tpb)
let s1 = vecmax(abs(tpa - v(vlcm)))
let s2 = vecmax(abs(tpa - v(rstt)))
let s3 = vecmax(abs(tpa - v(vdd)))
let s4 = vecmax(abs(tpa))
let s5 = vecmax(abs(tpa - v(xdut.xa)))
let s6 = vecmax(abs(tpa - v(xdut.tail)))
let s7 = vecmax(abs(tpb - v(vlcm)))
let s8 = vecmax(abs(tpb - v(rstt)))
let s9 = vecmax(abs(tpb - v(vdd)))
let s10 = vecmax(abs(tpb))
let s11 = vecmax(abs(tpb - v(xdut.xb)))
let s12 = vecmax(abs(tpb - v(xdut.tail)))

* A pair whose node is missing fails the test and is not counted.
let stress_max_v = 0
let pairs = 0
foreach pair s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12
  if $pair ge 0
    let pairs = pairs + 1
    if $pair gt stress_max_v
      let stress_max_v = $pair
    end
  end
end
let top_min_v = vecmin(tpa)
let top_max_v = vecmax(tpa)

let valid = 0
if (pairs = 12) and (top_max_v ge top_min_v)
  let valid = 1
end
if valid = 0
  echo "Error: comp_stress: $&pairs of 12 terminal pairs measured"
  quit 1
end

* The thin devices are held to a fixed 1.32 V, the 1.2 V supply of the
* thin-oxide devices plus 10 %, at every corner. 1.1 VDD would reach 1.45 V
* at ff_hot.
let lv_limit = 1.32
let stress_margin_mv = (lv_limit - stress_max_v)*1e3
print stress_max_v stress_margin_mv top_min_v top_max_v
