* ============================================================================
* loop_measure.inc    sampled clamp pole from the held errors
* ============================================================================
* Held errors are read at 1.2 us, after S_H has opened. The pole is the ratio
* of the summed increments over periods 2 to 4 to those over periods 1 to 3,
* so a standing residual does not bias it and the periods that have already
* settled to it carry little weight.
*
* With settle = 1 the run reaches 192 us, and the settled held error is the
* mean of the held errors of periods 16 to 20. They must agree within 10 uV
* of their mean, or the clamp has not settled and no figure is printed.
let settle_known = 0
if settle = 0
  let settle_known = 1
end
if settle = 1
  let settle_known = 1
  if time[length(time) - 1] lt 191.3u
    echo "Error: loop: the run ends before the settled held error"
    quit 1
  end
end
if settle_known = 0
  echo "Error: loop: the deck sets no settle of 0 or 1"
  quit 1
end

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

if settle = 1
  meas tran s1 find err at=151.2u
  meas tran s2 find err at=161.2u
  meas tran s3 find err at=171.2u
  meas tran s4 find err at=181.2u
  meas tran s5 find err at=191.2u
  let settled_mean = (s1 + s2 + s3 + s4 + s5) / 5
  let settled = 0
  if (abs(s1 - settled_mean) le 10u) and (abs(s2 - settled_mean) le 10u) and (abs(s3 - settled_mean) le 10u) and (abs(s4 - settled_mean) le 10u) and (abs(s5 - settled_mean) le 10u)
    let settled = 1
  end
  if settled = 0
    echo "Error: loop: the held error has not settled by 191 us"
    quit 1
  end
end

let clamp_pole = (e5-e2)/(e4-e1)
let held_mv = 1000*e5
print clamp_pole
print held_mv
if settle = 1
  let held_settled_mv = 1000*settled_mean
  print held_settled_mv
end
