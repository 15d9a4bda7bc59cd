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
.control
save we re tw tr xdut.hold_en trip
* The run ends 40 us after the second recovery starts: the second trip is
* expected 21.5 us after it, and a trip later than 10 us beyond the first's
* misses the row anyway.
tran 50n 450u 0 500n
meas tran t0_1 when v(xdut.hold_en)=0.6 rise=1
meas tran t0_2 when v(xdut.hold_en)=0.6 rise=2
meas tran trip_1 when v(trip)=0.6 rise=1
meas tran trip_2 when v(trip)=0.6 rise=2
let t_trip_1_us = (trip_1 - t0_1)*1e6
let t_trip_2_us = (trip_2 - t0_2)*1e6
let trip_delta_us = abs(t_trip_2_us - t_trip_1_us)
print t_trip_1_us t_trip_2_us trip_delta_us
.endc
.end
