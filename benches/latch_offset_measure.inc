* ============================================================================
* latch_offset_measure.inc    comparator trip point from decision times
* ============================================================================
* ---------------------------------------------------------------------------
* trip search on the decision time
* ---------------------------------------------------------------------------
* Each run gives the side that won and the decision time t_d, from LATCH to
* the winning output at VDD/2. Near the trip point t_d = a - tau ln|x - x0|
* with the same a on both sides, so the nearest runs either side place x0,
* and a second run on one side gives tau. The runs are: 0 and steps of 2,
* 4, 8 mV until the sign changes, 1 mV either side of the first estimate
* (which also give the decision time), and one run at the estimate: 5 or 6
* runs where a bisection took 12, with the same trip point within 0.025 mV.
* Every run starts from its own operating point, and a maximum step of
* 10 ns keeps ngspice from stepping at the print step between the edges.
* Vectors live in the const plot.
setplot const
let bad = 0
let runs = 0
let x = 0
let step = 2e-3
let phase = 0
let nbelow = 0
let xbelow = 0
let tbelow = 0
let xbelow2 = 0
let tbelow2 = 0
let nabove = 0
let xabove = 0
let tabove = 0
let xabove2 = 0
let tabove2 = 0
let tauspan = 0
let tau = 0
let tau0 = 0
let xtrip = 0
let sidepair = 0
let tdpair = 0
let tda = -1
let tdb = -1
let done = 0
while done = 0
  let wev = 0.845 + x
  alter vwe dc = $&wev
  tran 0.5n 450n 0 10n

  * the winning output is the larger of the two
  let vh = v(vdd)[0] / 2
  let v1 = 0.1 * v(vdd)[0]
  let v4 = 0.4 * v(vdd)[0]
  let outsum = v(xdut.outa) + v(xdut.outb)
  let outdiff = abs(v(xdut.outa) - v(xdut.outb))
  let winner = (outsum + outdiff) / 2
  let tl = -1
  let tw = -1
  let t1 = -1
  let t4 = -1
  let tr = -1
  meas tran tl when v(latch)=$&vh rise=1
  meas tran tw when winner=$&vh rise=1
  meas tran t1 when outdiff=$&v1 rise=1
  meas tran t4 when outdiff=$&v4 rise=1
  meas tran tr find v(trip) at=450n
  set s_vh = "$&vh"
  set s_tl = "$&tl"
  set s_tw = "$&tw"
  set s_t1 = "$&t1"
  set s_t4 = "$&t4"
  set s_tr = "$&tr"
  setplot const
  destroy all
  let vhalf = $s_vh
  let tlatch = $s_tl
  let twin = $s_tw
  let t1v = $s_t1
  let t4v = $s_t4
  let tripv = $s_tr
  if tlatch lt 0
    let bad = 1
  end
  if twin lt tlatch
    let bad = 1
  end
  if t4v lt t1v
    let bad = 1
  end
  if tripv lt 0
    let bad = 1
  end
  let td = twin - tlatch
  let tauspan = tauspan + (t4v - t1v) / 1.386294
  let runs = runs + 1

  * nearest two runs on each side; TRIP high means x lies below the trip point
  if tripv gt vhalf
    let side = -1
    if nbelow = 0
      let xbelow = x
      let tbelow = td
    else
      if x gt xbelow
        let xbelow2 = xbelow
        let tbelow2 = tbelow
        let xbelow = x
        let tbelow = td
      else
        if nbelow = 1
          let xbelow2 = x
          let tbelow2 = td
        else
          if x gt xbelow2
            let xbelow2 = x
            let tbelow2 = td
          end
        end
      end
    end
    let nbelow = nbelow + 1
  else
    let side = 1
    if nabove = 0
      let xabove = x
      let tabove = td
    else
      if x lt xabove
        let xabove2 = xabove
        let tabove2 = tabove
        let xabove = x
        let tabove = td
      else
        if nabove = 1
          let xabove2 = x
          let tabove2 = td
        else
          if x lt xabove2
            let xabove2 = x
            let tabove2 = td
          end
        end
      end
    end
    let nabove = nabove + 1
  end

  * estimate, alternating between x0 and tau
  * The first tau is 0.7 times the large-signal regeneration time constant
  * (outputs apart from 0.1 VDD to 0.4 VDD), close to the small-signal one.
  if nbelow*nabove gt 0
    if tau = 0
      let tau = 0.7 * tauspan / runs
      let tau0 = tau
    end
    let it = 0
    while it lt 8
      let ratio = exp((tabove - tbelow) / tau)
      let xtrip = (xbelow + ratio*xabove) / (1 + ratio)
      * keep x0 off the bracket ends, where the logarithms diverge
      let margin = 0.002 * (xabove - xbelow)
      if xtrip lt xbelow + margin
        let xtrip = xbelow + margin
      end
      if xtrip gt xabove - margin
        let xtrip = xabove - margin
      end
      let tausum = 0
      let taucount = 0
      if nbelow gt 1
        let tausum = tausum + (tbelow - tbelow2) / ln((xtrip - xbelow2) / (xtrip - xbelow))
        let taucount = taucount + 1
      end
      if nabove gt 1
        let tausum = tausum + (tabove - tabove2) / ln((xabove2 - xtrip) / (xabove - xtrip))
        let taucount = taucount + 1
      end
      if taucount gt 0
        if tausum gt 0.5 * taucount * tau0
          if tausum lt 2 * taucount * tau0
            let tau = tausum / taucount
          end
        end
      end
      let it = it + 1
    end
  end

  * next run
  if phase = 0
    if nbelow*nabove gt 0
      let phase = 1
      let x = xtrip - 1e-3
    else
      let x = x - side*step
      let step = 2*step
    end
  else
    if phase = 1
      let sidepair = side
      let tdpair = td
      let phase = 2
      let x = xtrip + 1e-3
    else
      if phase = 2
        if sidepair lt 0
          if side gt 0
            let tdb = tdpair
            let tda = td
          end
        end
        if tda lt 0
          let phase = 1
          let x = xtrip - 1e-3
        else
          let phase = 3
          let x = xtrip
        end
      else
        let done = 1
      end
    end
  end
  if abs(x) gt 24e-3
    let bad = 1
    let done = 1
  end
  if runs gt 11
    let bad = 1
    let done = 1
  end
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
* no figure is printed when a run failed or the search did not close
if tda lt 0
  let bad = 1
end
if bad = 1
  echo "Error: latch_offset: a search step failed"
  quit 1
end
let offset_mv = xtrip * 1e3
let t_decide_ns = tda * 1e9
if tdb gt tda
  let t_decide_ns = tdb * 1e9
end
echo "offset_mv = $&offset_mv"
echo "t_decide_ns = $&t_decide_ns"
echo "search_runs = $&runs"
