* ============================================================================
* loop_measure.inc    sampled clamp pole from the held errors
* ============================================================================
* Held errors are read at 1.2 us, after S_H has opened. The pole is the ratio
* of the summed increments over periods 2 to 4 to those over periods 1 to 3,
* so a standing residual does not bias it and the periods that have already
* settled to it carry little weight.
let err = v(bvh)-v(vcm)
meas tran e1 find err at=1.2u
meas tran e2 find err at=11.2u
meas tran e4 find err at=31.2u
meas tran e5 find err at=41.2u

* A missing error leaves the condition false. An error that never moved
* would divide zero by zero.
let valid = 0
if (abs(e4 - e1) gt 0) and (abs(e5 - e2) ge 0)
  let valid = 1
end
if valid = 0
  echo "Error: loop: a held error is missing or never moved"
  quit 1
end

let clamp_pole = (e5-e2)/(e4-e1)
let held_mv = 1000*e5
print clamp_pole
print held_mv
