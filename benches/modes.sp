* kakpulseclamp modes: code-13 pulse, recovery in the mode that MODE selects
* ============================================================================
* modes.sp    whole-channel transient in one recovery mode
* ============================================================================
.param code = 13
.param nstim = 30
.param ngap = 20
.param nrec = 100
.param nclk = 1000
.param clk_stop_high = 0
.param start1 = 35u
.param start2 = 1
.param en_fall = 1
.param vc0 = 0
* MODE is set for each run by the row's mode values and by nothing here, so
* that no second definition can override it.
.include channel_setup.inc

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
* Passive recovery never raises HOLDEN, so t0 is taken in every mode from the
* fall of RE's stimulus switch drive, the sequencer output that ends GAP. The
* settling figures come from scripts/settle.tcl on modes.dat.
.csparam code = {code}
.csparam nstim = {nstim}
.control
save we re tw tr xdut.re_vss xdut.refen trip busy
tran 50n 1265u 0 500n
let diff = v(we) - v(re)
let vc = v(we) - v(tw) + v(tr) - v(re)
meas tran t0 when v(xdut.re_vss)=0.6 fall=1
let rec = time ge t0
wrdata modes.dat diff vc rec v(trip) v(busy)

* In passive recharge S_IDLE and S_RECM short WE to RE, so WE - RE reads the
* switches and not the electrode; the double-layer voltage is read as well.
let t600 = t0 + 600u
meas tran vc_600 find vc at=$&t600
let vc_600_mv = abs(vc_600)*1e3
print vc_600_mv
.include stim_charge_measure.inc
.endc
.end
