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
.param mode = 0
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
.csparam code = {code}
.csparam nstim = {nstim}
.csparam en_fall = {en_fall}
.control
save we re tw tr xdut.hold_en xdut.refen xdut.sidle_h xdut.srecm_h
tran 50n 800u 0 1u
.include enlow_measure.inc
.include stim_charge_measure.inc
.endc
.end
