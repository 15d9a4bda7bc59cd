* ============================================================================
* enlow_measure.inc    electrode and OFF switches after EN falls
* ============================================================================
* The deck gives the time at which EN falls as a constant vector (.csparam
* en_fall). The switches are read 100 us after it, V_C over the last 10 us.
let vc = v(we) - v(tw) + v(tr) - v(re)
meas tran t0 when v(xdut.hold_en)=0.6 rise=1
let t_switches = en_fall + 100u
meas tran vc_en find vc at=en_fall
meas tran sidle_v find v(xdut.sidle_h) at=t_switches
meas tran srecm_v find v(xdut.srecm_h) at=t_switches
meas tran vc_end avg vc from=790u to=800u

* EN must fall in recovery. A measure that failed leaves its vector
* undefined, and the condition false.
let t_last = time[length(time) - 1]
let valid = 0
if (t0 gt 0) and (en_fall gt t0) and (t_last ge 800u) and (abs(vc_en) lt 10) and (abs(sidle_v) lt 10) and (abs(srecm_v) lt 10) and (abs(vc_end) lt 10)
  let valid = 1
end
if valid = 0
  echo "Error: enlow: a measure failed, EN falls before recovery, or the run ends before 800 us"
  quit 1
end

let en_after_t0_us = (en_fall - t0)*1e6
let vc_en_mv = vc_en*1e3
let vc_left_mv = abs(vc_end)*1e3
print en_after_t0_us vc_en_mv sidle_v srecm_v vc_left_mv
