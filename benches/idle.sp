* kakpulseclamp IDLE offset: V_C starts at 35 mV with WE and RE on VCM
* ============================================================================
* idle.sp    IDLE recovery of a charged electrode and its offset
* ============================================================================
* 35 mV is where the off IDAC cells' leakage would drive a floating WE at
* ff_hot. CLK stops after three periods: S_IDLE is decoded from the
* sequencer's state and must hold WE at VCM with the clock lost as well.
.param code = 13
.param nstim = 30
.param ngap = 20
.param nrec = 100
.param mode = 0
.param nclk = 3
.param clk_stop_high = 0
.param start1 = 1
.param start2 = 2
.param en_fall = 1
.param vc0 = 35m
.include channel_setup.inc

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
.control
save we re tw tr xdut.clklost
tran 100n 1m 0 2u
.include idle_measure.inc
.endc
.end
