* ============================================================================
* ota_offset_measure.inc    clamp OTA offset, transconductance and gain record
* ============================================================================
* ---------------------------------------------------------------------------
* offset and currents at the operating point
* ---------------------------------------------------------------------------
op
set op_plot = $curplot
let offset_mv = 1000*(v(we)-v(vcm))
let idd_ua    = 1e6*i(vidd)
let ibias_ua  = 1e6*i(vibd)
let ib_vddh_ua = 1e6*i(vibh)
let ib_vdd_ua  = 1e6*i(vibl)

* ---------------------------------------------------------------------------
* G from a 1 mV step either side of VCM
* ---------------------------------------------------------------------------
dc vstep -1m 1m 1m
set g_plot = $curplot
let isink = -i(vhold)
let g_ms  = 1000*(isink[2]-isink[0])/2e-3

* ---------------------------------------------------------------------------
* wide sweep for the model's first-stage gain and current limits
* ---------------------------------------------------------------------------
dc vstep -100m 100m 1m
let isink = -i(vhold)
wrdata ota_gain.dat v(xg.x) isink

* ---------------------------------------------------------------------------
* checks and figures
* ---------------------------------------------------------------------------
* Each analysis keeps its vectors in its own plot. A vector that could not be
* formed is undefined, and the condition false.
let offset_mv = {$op_plot}.offset_mv
let idd_ua = {$op_plot}.idd_ua
let ibias_ua = {$op_plot}.ibias_ua
let ib_vddh_ua = {$op_plot}.ib_vddh_ua
let ib_vdd_ua = {$op_plot}.ib_vdd_ua
let g_ms = {$g_plot}.g_ms
let g_points = length({$g_plot}.isink)
let sweep_points = length(isink)
let x_points = length(v(xg.x))
let valid = 0
if (g_points = 3) and (sweep_points = 201) and (x_points = 201) and (abs(offset_mv) lt 1e3) and (abs(idd_ua) lt 1e5) and (abs(ibias_ua) lt 1e5) and (abs(ib_vddh_ua) lt 1e5) and (abs(ib_vdd_ua) lt 1e5) and (abs(g_ms) lt 1e3)
  let valid = 1
end
if valid = 0
  echo "Error: ota_offset: a node, source current or sweep point is missing"
  quit 1
end

print offset_mv
print idd_ua
print ibias_ua ib_vddh_ua ib_vdd_ua
print g_ms
