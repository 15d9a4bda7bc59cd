* ============================================================================
* idle_measure.inc    WE - RE and V_C after 1 ms of IDLE
* ============================================================================
* The offset is WE - RE with the spread drop, as the recording amplifier
* sees it. V_C leaves that drop out.
let diff = v(we) - v(re)
let vc = v(we) - v(tw) + v(tr) - v(re)
meas tran lost_at when v(xdut.clklost)=0.6 rise=1
meas tran idle_mean avg diff from=990u to=1000u
meas tran vc_end find vc at=1000u

* The clock must be lost before the window. A measure that failed leaves its
* vector undefined, and the condition false.
let t_last = time[length(time) - 1]
let valid = 0
if (lost_at gt 0) and (lost_at lt 990u) and (t_last ge 1000u) and (abs(idle_mean) lt 10) and (abs(vc_end) lt 10)
  let valid = 1
end
if valid = 0
  echo "Error: idle: a measure failed, the clock was not lost before 990 us, or the run ends before 1000 us"
  quit 1
end

let idle_offset_mv = idle_mean*1e3
let vc_end_mv = vc_end*1e3
let lost_us = lost_at*1e6
print idle_offset_mv vc_end_mv lost_us
