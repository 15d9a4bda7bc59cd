* kakpulseclamp EN low during recovery
* ============================================================================
* enlow.sp    both electrodes to VCM when EN falls in SLEW
* ============================================================================
* A 100 us pulse (13 nC) starts at 50 us, recovery at 170 us, and EN falls
* 30 us later, in the fourth slewing period. The sequencer resets to IDLE, so
* S_IDLE and S_RECM short the pair to VCM with the bias off.
.param code = 13
.param nstim = 10
.param ngap = 2
.param nrec = 40
.param nclk = 1000
.param clk_stop_high = 0
.param start1 = 35u
.param start2 = 1
.param en_fall = 200u
.param vc0 = 0
.include channel_setup.inc

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
.control
save we re tw tr xdut.hold_en xdut.sidle_h xdut.srecm_h
tran 50n 800u 0 1u
let vc = v(we) - v(tw) + v(tr) - v(re)
meas tran t0 when v(xdut.hold_en)=0.6 rise=1
meas tran vc_en find vc at=200u
meas tran sidle_v find v(xdut.sidle_h) at=300u
meas tran srecm_v find v(xdut.srecm_h) at=300u
meas tran vc_end avg vc from=790u to=800u
let en_after_t0_us = (200u - t0)*1e6
let vc_en_mv = vc_en*1e3
let vc_left_mv = abs(vc_end)*1e3
print en_after_t0_us vc_en_mv sidle_v srecm_v vc_left_mv
.endc
.end
