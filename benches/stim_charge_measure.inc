* ============================================================================
* stim_charge_measure.inc    double-layer voltage at the end of STIM
* ============================================================================
* The deck gives the pulse's code and period count as constant vectors
* (.csparam code and nstim). The IDAC reference enable is high in PREP and
* STIM only, so its first fall ends the first pulse; RE_VSS would end GAP.
let vc_pulse = v(we) - v(tw) + v(tr) - v(re)
meas tran t_ref_on when v(xdut.refen)=0.6 rise=1
meas tran t_stim_end when v(xdut.refen)=0.6 fall=1
meas tran vc_stim_end find vc_pulse at=t_stim_end

* CODE x 10 uA for NSTIM periods of 10 us into the two 120 nF double layers
* in series
let vc_expected = code * 10u * nstim * 10u / 60n

* A measure that failed leaves its vector undefined, and the condition false.
let valid = 0
if (code ge 1) and (code le 63) and (floor(code) eq code) and (nstim ge 1) and (nstim le 63) and (floor(nstim) eq nstim) and (t_ref_on gt 0) and (t_stim_end gt t_ref_on) and (abs(vc_stim_end) lt 10)
  let valid = 1
end
if valid = 0
  echo "Error: stim_charge: no code or period count, no end of STIM, or a measure failed"
  quit 1
end

let vc_stim_v = vc_stim_end
let stim_err_pct = 100*(vc_stim_v/vc_expected - 1)
print vc_stim_v stim_err_pct
