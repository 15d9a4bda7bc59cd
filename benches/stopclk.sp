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
.param mode = 0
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
.csparam code = {code}
.csparam nstim = {nstim}
.control
save we re tw tr xdut.hold_en xdut.refen xdut.clklost
tran 50n 800u 0 1u
.include stopclk_measure.inc
.include stim_charge_measure.inc
.endc
.end
