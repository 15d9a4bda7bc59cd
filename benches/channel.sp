* kakpulseclamp channel: code-13 pulse, slewing and clamp on the electrode load
* ============================================================================
* channel.sp    whole-channel transient at one corner
* ============================================================================
.param code = 13
.param nstim = 30
.param ngap = 20
.param nrec = 100
.param mode = 0
.param nclk = 1000
.param clk_stop_high = 0
.param start1 = 35u
.param start2 = 1
.param en_fall = 1
.param vc0 = 0
.include channel_setup.inc

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
* The settling figures come from scripts/settle.tcl on channel.dat.
.csparam code = {code}
.csparam nstim = {nstim}
.control
save we re tw tr xdut.hold_en xdut.refen trip busy vddh vdd vddh#branch vdd#branch xdut.xota.x
tran 50n 1265u 0 500n
let diff = v(we) - v(re)
let vc = v(we) - v(tw) + v(tr) - v(re)
wrdata channel.dat diff vc v(xdut.hold_en) v(trip) v(busy)
.include channel_measure.inc
.include stim_charge_measure.inc
.endc
.end
