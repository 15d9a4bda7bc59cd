* ============================================================================
* channel_measure.inc    recovery power and swing of the OTA's node x
* ============================================================================
* supply power over the 600 us from the start of recovery
let psup = -(v(vddh)*vddh#branch + v(vdd)*vdd#branch)
meas tran t0 when v(xdut.hold_en)=0.6 rise=1
let t600 = t0 + 600u
meas tran p_rec avg psup from=$&t0 to=$&t600

* swing of the OTA's compensated node over the whole run
meas tran x_lo min v(xdut.xota.x)
meas tran x_hi max v(xdut.xota.x)

* An average is cut short at the end of the run without an error, so the
* window must end inside it.
let t_last = time[length(time) - 1]
let valid = 0
if (t0 gt 0) and (t600 le t_last) and (p_rec gt 0) and (x_hi ge x_lo)
  let valid = 1
end
if valid = 0
  echo "Error: channel: a measure failed, or the run ends less than 600 us after recovery starts"
  quit 1
end

let p_recovery_uw = p_rec*1e6
print p_recovery_uw
let x_min_v = x_lo
let x_max_v = x_hi
print x_min_v
print x_max_v
