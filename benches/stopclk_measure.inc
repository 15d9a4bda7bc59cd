* ============================================================================
* stopclk_measure.inc    charge past balance after a lost clock
* ============================================================================
* Charge past balance is what the load's 60 nF holds below V_C = 0, in nC.
let vc = v(we) - v(tw) + v(tr) - v(re)
meas tran t0 when v(xdut.hold_en)=0.6 rise=1
meas tran lost_at when v(xdut.clklost)=0.6 rise=1
meas tran vc_min min vc from=$&t0 to=800u
meas tran vc_end avg vc from=790u to=800u

* A measure that failed leaves the condition false, where the charge alone
* would read zero.
let valid = 0
if (t0 gt 0) and (lost_at gt t0) and (abs(vc_min) lt 10) and (abs(vc_end) lt 10)
  let valid = 1
end
if valid = 0
  echo "Error: stopclk: a measure failed, or the clock was lost before recovery"
  quit 1
end

let q_past_nc = 0
if vc_min lt 0
  let q_past_nc = -60*vc_min
end
let vc_left_mv = abs(vc_end)*1e3
let lost_us = (lost_at - t0)*1e6
print q_past_nc vc_left_mv lost_us
