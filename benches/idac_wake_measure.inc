* ============================================================================
* idac_wake_measure.inc    IDAC current in the first STIM period
* ============================================================================
* charge of the first STIM period over its length, from the cells' edge
let ia_ua = i(vholda)*1e6
let ib_ua = i(vholdb)*1e6
meas tran t_cells when v(cellon)=0.6 rise=1
let t_end = t_cells + 10u
meas tran first_0v_avg avg ia_ua from=$&t_cells to=$&t_end
meas tran first_2v2_avg avg ib_ua from=$&t_cells to=$&t_end
meas tran last_0v find ia_ua at=$&t_end
meas tran last_2v2 find ib_ua at=$&t_end

* An average is cut short at the end of the run without an error, so the
* period must end inside it. A measure that failed leaves its vector
* undefined, and the condition false.
let t_last = time[length(time) - 1]
let valid = 0
if (t_cells gt 0) and (t_end le t_last) and (abs(first_0v_avg) lt 1e5) and (abs(first_2v2_avg) lt 1e5) and (abs(last_0v) lt 1e5) and (abs(last_2v2) lt 1e5)
  let valid = 1
end
if valid = 0
  echo "Error: idac_wake: no cell edge, the run ends inside the period, or a measure failed"
  quit 1
end

let first_0v_ua = first_0v_avg
let first_2v2_ua = first_2v2_avg
let end_0v_ua = last_0v
let end_2v2_ua = last_2v2
print first_0v_ua
print first_2v2_ua
print end_0v_ua
print end_2v2_ua
