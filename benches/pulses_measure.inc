* ============================================================================
* pulses_measure.inc    trip times of two pulses in a row
* ============================================================================
meas tran t0_1 when v(xdut.hold_en)=0.6 rise=1
meas tran t0_2 when v(xdut.hold_en)=0.6 rise=2
meas tran trip_1 when v(trip)=0.6 rise=1
meas tran trip_2 when v(trip)=0.6 rise=2

* Each pulse must trip in its own recovery. A measure that failed leaves its
* vector undefined, and the condition false.
let valid = 0
if (t0_1 gt 0) and (trip_1 gt t0_1) and (t0_2 gt trip_1) and (trip_2 gt t0_2)
  let valid = 1
end
if valid = 0
  echo "Error: pulses: a pulse did not trip in its own recovery, or a measure failed"
  quit 1
end

let t_trip_1_us = (trip_1 - t0_1)*1e6
let t_trip_2_us = (trip_2 - t0_2)*1e6
let trip_delta_us = abs(t_trip_2_us - t_trip_1_us)
print t_trip_1_us t_trip_2_us trip_delta_us
