* ============================================================================
* startup_measure.inc    bias start-up time and VDD-good threshold
* ============================================================================
* ---------------------------------------------------------------------------
* start-up of both bias copies
* ---------------------------------------------------------------------------
* Each copy starts at its EN edge and has started once its current stays
* within 2 % of the mean over the last 10 us.
let ia = -vma#branch
let ib = -vmb#branch
meas tran ia_end avg ia from=90u to=100u
meas tran ib_end avg ib from=90u to=100u
let erra = abs(ia/ia_end - 1)
let errb = abs(ib/ib_end - 1)
meas tran ten_a when v(ena)=0.6 rise=1
meas tran ten_b when v(enb)=0.6 rise=1
meas tran tset_a when erra=0.02 cross=last
meas tran tset_b when errb=0.02 cross=last

* ---------------------------------------------------------------------------
* VDD-good threshold and the clear's margin
* ---------------------------------------------------------------------------
meas tran vddh_up find v(vddh) at=14u
let half = vddh_up/2
meas tran t_good when v(clrhc)=$&half fall=1 td=15u
meas tran t_flip when v(flipc)=$&half rise=1 td=15u
meas tran vgood_v find v(vddc) at=t_good
meas tran ls_flip_v find v(vddc) at=t_flip

* ---------------------------------------------------------------------------
* checks and figures
* ---------------------------------------------------------------------------
* A measure that failed leaves its vector undefined, and the condition false.
let valid = 0
if (ia_end gt 0) and (ib_end gt 0) and (ten_a gt 0) and (ten_b gt 0) and (tset_a gt 0) and (tset_b gt 0) and (vddh_up gt 0) and (t_good gt 15u) and (t_flip gt 15u) and (vgood_v ge 0) and (ls_flip_v ge 0)
  let valid = 1
end
if valid = 0
  echo "Error: startup: a measure failed, or a bias current ends at zero"
  quit 1
end

let t_start_ramp_us = (tset_a - ten_a)*1e6
let t_start_late_us = (tset_b - ten_b)*1e6
let t_start_us = max(t_start_ramp_us, t_start_late_us)
let ibias_ua = ia_end*1e6
print t_start_ramp_us t_start_late_us t_start_us ibias_ua

let clear_margin_mv = 1000*(ls_flip_v - vgood_v)
print vgood_v ls_flip_v clear_margin_mv
