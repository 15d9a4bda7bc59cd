* kakpulseclamp clock lost during recovery
* ============================================================================
* stopclk.sp    charge past balance and V_C left after a lost clock
* ============================================================================
* stop_case 1 stops CLK low at 201 us, in the last slewing window before the
* trip (seen at 211 us at tt), so ND stays on until the missing-clock timer
* fires; 2 stops it low at 241 us, in CLAMP; 3 stops it high at 200 us, in the
* same slewing period. The timer then
* resets the sequencer, and S_IDLE recovers the electrode passively.
.param stop_case = 1
.param code = 13
.param nstim = 10
.param ngap = 2
.param nrec = 40
.param nclk = {stop_case == 1 ? 20 : (stop_case == 2 ? 24 : 19)}
.param clk_stop_high = {stop_case == 3 ? 1 : 0}
.param start1 = 35u
.param start2 = 1
.param en_fall = 1
.param vc0 = 0
.include channel_setup.inc

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
* Charge past balance is what the load's 60 nF holds below V_C = 0, in nC.
.control
save we re tw tr xdut.hold_en xdut.clklost
tran 50n 800u 0 1u
let vc = v(we) - v(tw) + v(tr) - v(re)
meas tran t0 when v(xdut.hold_en)=0.6 rise=1
meas tran lost_at when v(xdut.clklost)=0.6 rise=1
meas tran vc_min min vc from=$&t0 to=800u
meas tran vc_end avg vc from=790u to=800u
let q_past_nc = 0
if vc_min lt 0
  let q_past_nc = -60*vc_min
end
let vc_left_mv = abs(vc_end)*1e3
let lost_us = (lost_at - t0)*1e6
print q_past_nc vc_left_mv lost_us
.endc
.end
