* kakpulseclamp channel through the first 150 us of recovery, for the model
* ============================================================================
* model_channel.sp    transistor record that the model is compared with
* ============================================================================
* The bench pulse of the channel deck; the record ends 150 us after recovery
* starts (t0 is near 550 us), once V_C has settled within 10 mV.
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

.csparam code = {code}
.csparam nstim = {nstim}
.control
set num_threads=1
save we re tw tr xdut.hold_en xdut.refen
tran 50n 700u 0 500n
let vc = v(we) - v(tw) + v(tr) - v(re)
wrdata model_channel.dat vc v(xdut.hold_en)
.include stim_charge_measure.inc
.endc
.end
