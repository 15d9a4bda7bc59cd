* kakpulseclamp two pulses in a row with short phases
* ============================================================================
* pulses.sp    second pulse slews and trips like the first
* ============================================================================
* NSTIM 5, NGAP 2 and NREC 20 keep the run short. The second START comes after
* the first recovery has ended, so both pulses start from a settled electrode.
.param code = 13
.param nstim = 5
.param ngap = 2
.param nrec = 20
.param mode = 0
.param nclk = 1000
.param clk_stop_high = 0
.param start1 = 35u
.param start2 = 325u
.param en_fall = 1
.param vc0 = 0
.include channel_setup.inc

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
.csparam code = {code}
.csparam nstim = {nstim}
.control
save we re tw tr xdut.hold_en xdut.refen trip
* The run ends 40 us after the second recovery starts: the second trip is
* expected 21.5 us after it, and a trip later than 10 us beyond the first's
* misses the row anyway.
tran 50n 450u 0 500n
.include pulses_measure.inc
.include stim_charge_measure.inc
.endc
.end
