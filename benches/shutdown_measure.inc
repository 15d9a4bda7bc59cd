* ============================================================================
* shutdown_measure.inc    supply current with EN low
* ============================================================================
* mean over the last 20 us, once the start-up edges have passed
meas tran ih avg vddh#branch from=20u to=40u
meas tran il avg vdd#branch from=20u to=40u

* A measure that failed leaves its vector undefined, and the condition false.
let t_last = time[length(time) - 1]
let valid = 0
if (t_last ge 40u) and (abs(ih) lt 1) and (abs(il) lt 1)
  let valid = 1
end
if valid = 0
  echo "Error: shutdown: a supply current is missing, or the run ends before 40 us"
  quit 1
end

let i_off_ua = -(ih + il)*1e6
let i_off_vddh_ua = -ih*1e6
let i_off_vdd_ua = -il*1e6
print i_off_ua i_off_vddh_ua i_off_vdd_ua
