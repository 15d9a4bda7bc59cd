* ============================================================================
* powerup_measure.inc    switch gate drive and WE charge at power-up
* ============================================================================
* end of the clear, after VDDH is up
meas tran vddh_up find v(vddh) at=20u
let half = vddh_up/2
meas tran t_good when v(xdut.clrh)=$&half fall=1 td=20u
meas tran vgood_v find v(vdd) at=t_good

* A gate missing from the record would leave the chain below short without
* an error that stops it, so every gate is counted first.
let gates = 0
foreach node nd_h sreg_h srecm_h slin_h sidle_h sh_h phisc_h phisc_hb on0 on1 on2 on3 on4 on5 on6 onb0 onb1 onb2 onb3 onb4 onb5 onb6
  if length(v(xdut.$node)) gt 0
    let gates = gates + 1
  end
end

* gate drive of every electrode switch, PMOS switches as VDDH less the gate
let g = v(xdut.nd_h)
let g = (g + v(xdut.sreg_h) + abs(g - v(xdut.sreg_h)))/2
let g = (g + v(xdut.srecm_h) + abs(g - v(xdut.srecm_h)))/2
let g = (g + v(xdut.slin_h) + abs(g - v(xdut.slin_h)))/2
let g = (g + v(xdut.sidle_h) + abs(g - v(xdut.sidle_h)))/2
let g = (g + v(xdut.sh_h) + abs(g - v(xdut.sh_h)))/2
let g = (g + v(xdut.phisc_h) + abs(g - v(xdut.phisc_h)))/2
let p = v(vddh) - v(xdut.phisc_hb)
let g = (g + p + abs(g - p))/2
let g = (g + v(xdut.on0) + abs(g - v(xdut.on0)))/2
let g = (g + v(xdut.on1) + abs(g - v(xdut.on1)))/2
let g = (g + v(xdut.on2) + abs(g - v(xdut.on2)))/2
let g = (g + v(xdut.on3) + abs(g - v(xdut.on3)))/2
let g = (g + v(xdut.on4) + abs(g - v(xdut.on4)))/2
let g = (g + v(xdut.on5) + abs(g - v(xdut.on5)))/2
let g = (g + v(xdut.on6) + abs(g - v(xdut.on6)))/2
let p = v(vddh) - v(xdut.onb0)
let g = (g + p + abs(g - p))/2
let p = v(vddh) - v(xdut.onb1)
let g = (g + p + abs(g - p))/2
let p = v(vddh) - v(xdut.onb2)
let g = (g + p + abs(g - p))/2
let p = v(vddh) - v(xdut.onb3)
let g = (g + p + abs(g - p))/2
let p = v(vddh) - v(xdut.onb4)
let g = (g + p + abs(g - p))/2
let p = v(vddh) - v(xdut.onb5)
let g = (g + p + abs(g - p))/2
let p = v(vddh) - v(xdut.onb6)
let g = (g + p + abs(g - p))/2
meas tran gate_max_v max g from=0 to=$&t_good

* charge into WE
let iwe = vqwe#branch
meas tran q_we integ iwe from=0 to=110u

let valid = 0
if (gates = 22) and (t_good gt 20u) and (vgood_v + gate_max_v ge 0) and (abs(q_we) lt 1)
  let valid = 1
end
if valid = 0
  echo "Error: powerup: $&gates of 22 switch gates in the record, or a measure failed"
  quit 1
end

let q_we_pc = q_we*1e12
print vgood_v gate_max_v q_we_pc
