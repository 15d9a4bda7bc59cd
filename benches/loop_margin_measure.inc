* ============================================================================
* loop_margin_measure.inc    phase margin at the loop's unity crossing
* ============================================================================
* The loop is broken at INP: the injected signal reaches AINP and returns
* inverted at AVH.
let loopgain = -v(avh)/v(ainp)
let gain_db  = db(loopgain)
let phase    = 180/PI*cph(loopgain)

* A failed measure keeps the value set here.
let f_unity = -1
meas ac f_unity when gain_db=0 fall=1
if f_unity le 0
  echo "Error: loop_margin: the loop gain never falls through 0 dB"
  quit 1
end
meas ac phase_unity find phase at=f_unity

* The continuous phase can start at -180 or +180 degrees and wind past
* either, so the margin is folded into [-180, 180). A loop with the wrong
* sign then shows a negative margin.
let pm_raw  = 180+phase_unity
let pm_deg  = pm_raw - 360*floor((pm_raw + 180)/360)
let ugf_khz = f_unity/1000
print pm_deg
print ugf_khz
