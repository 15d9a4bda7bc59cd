* kakpulseclamp channel: code-13 pulse, slewing and clamp on the electrode load
* ============================================================================
* channel.sp    whole-channel transient at one corner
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
.include channel_setup.inc

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
* The settling figures come from scripts/settle.tcl on channel.dat.
.control
save we re tw tr xdut.hold_en trip busy vddh vdd vddh#branch vdd#branch xdut.xota.x
tran 50n 1265u 0 500n
let diff = v(we) - v(re)
let vc = v(we) - v(tw) + v(tr) - v(re)
let psup = -(v(vddh)*vddh#branch + v(vdd)*vdd#branch)
meas tran t0 when v(xdut.hold_en)=0.6 rise=1
let t600 = t0 + 600u
meas tran p_rec avg psup from=$&t0 to=$&t600
let p_recovery_uw = p_rec*1e6
print p_recovery_uw

* swing of the OTA's compensated node over the whole run
meas tran x_lo min v(xdut.xota.x)
meas tran x_hi max v(xdut.xota.x)
let x_min_v = x_lo
let x_max_v = x_hi
print x_min_v
print x_max_v
wrdata channel.dat diff vc v(xdut.hold_en) v(trip) v(busy)
.endc
.end
