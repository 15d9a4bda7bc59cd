==============================
kakpulseclamp datasheet
==============================

1. Description
==============

kakpulseclamp is a single-channel neural stimulator hard macro in IHP SG13G2.
A 6-bit current DAC of hv PMOS cascode cells drives a monophasic pulse into the
working electrode WE while the return electrode RE is held at VSS. Recovery
follows the active pulse-clamp method of "On-Chip Active Pulse-Clamp
Stimulation (APCS) for Rapid Recovery, Charge-Balanced Neural Stimulation"
(sections II and III). RE is switched to VCM and an hv NMOS pull-down (ND)
discharges WE toward VSS in pulses. During the first microsecond of every
clock period ND is off, no current flows in the load and WE - RE equals the
double-layer voltage V_C. A sampled comparator trips when V_C falls below V_TR,
and the clamp OTA then turns the held error into current until V_C is zero.

2. Pins
=======

The macro has the following pins.

============================= ====== ======== ==============================================
Pin                           Dir    Domain   Function
============================= ====== ======== ==============================================
VDDH, VDD, VSS                supply          3.3 V, 1.2 V and common ground
WE, RE                        inout  3.3 V    electrode pads
VCM, VTH                      in     analog   clamp reference, comparator threshold VCM + V_TR
IREF                          in     analog   10 uA reference sink
EN                            in     1.2 V    low is shutdown
CLK                           in     1.2 V    100 kHz, high is the sampling phase
START                         in     1.2 V    starts one stimulus and recovery
CODE[5:0]                     in     1.2 V    stimulus amplitude in 10 uA steps
NSTIM[5:0], NGAP[5:0]         in     1.2 V    pulse and gap lengths in clock periods
NREC[6:0]                     in     1.2 V    recovery length from t0 in clock periods
TRIP, BUSY                    out    1.2 V    handover seen, sequence running
============================= ====== ======== ==============================================

3. Operation
============

3.1 Sequence
------------

The sequencer steps through the states below on rising edges of CLK. Recovery
starts (t0) when the gap ends, and NREC counts from t0. EN low, VDD below its
good threshold (0.61 to 0.79 V over the crossings) or a lost clock reset it to
IDLE asynchronously. In IDLE and OFF (EN low) S_IDLE holds WE and S_RECM
holds RE at VCM. Both are decoded from the sequencer state, so a lost clock or
EN low leaves the electrode pair shorted through the spread resistance and
the switches (time constant about 130 us). TRIP is cleared when STIM begins,
and again one period later.

======= ============ ===================== ===================== ==============
State   RE           WE                    Clamp OTA             Comparator
======= ============ ===================== ===================== ==============
IDLE    VCM          VCM through S_IDLE    biased, disconnected  idle
STIM    VSS          IDAC, CODE cells on   disconnected          idle
GAP     VSS          open                  disconnected          idle
SLEW    VCM          ND in drive window    C_H tracks in phase   every period
CLAMP   VCM          OTA in drive window   C_H tracks in phase   idle
======= ============ ===================== ===================== ==============

3.2 Recovery period
-------------------

Each 10 us period of SLEW and CLAMP is cut into phases by kpc_clkgen from CLK
with RC taps on kit cells. The table gives the times from the CLK edge named,
from the clkgen bench on the schematic at tt (CI run of commit a716868). The
delay line runs only in SLEW and CLAMP, and its last three taps only in SLEW.

=============================== ======================= ==========
Event                           Edge                    Time
=============================== ======================= ==========
ND and S_LIN open               CLK rising              at once
sampling, S_H and top-plate     CLK rising              64 ns
reset close
top-plate reset opens (sample)  CLK falling             at once
sampling switches and S_H open  CLK falling             62 ns
S_2 to VTH and VCM              CLK falling             124 ns
S_LIN window opens (CLAMP)      CLK falling             124 ns
LATCH                           CLK falling             354 ns
strobe of the trip register     CLK falling             477 ns
ND drive window opens (SLEW)    CLK falling             600 ns
=============================== ======================= ==========

A missing-clock timer opens ND and S_LIN and resets the sequencer when no
edge comes for 11.03 to 27.88 us over the corners and both ends of VDD (18.7
us at tt). It is two RC timers (an rhigh resistor and about 3 pF each), one
charged while CLK is high and one while it is low; either runs down when CLK
stops at the other level.

4. Characteristics
==================

The characteristics below come from the CI run of commit a716868
(``.ci/run`` in a fresh clone, 2026-12-23). All blocks are simulated from
their schematics with estimated wire loads, except the sampled comparator,
which is extracted from its layout (capacitance only) in every bench that holds
it. The real-number model is not built, so no figure is from the model. Corners
are tt (27 C, 1.2 V, 3.3 V), ss_cold (0 C, 1.08 V, 2.97 V) and ff_hot (85 C,
1.32 V, 3.63 V). Mismatch figures are 40 fixed-seed samples at tt.

=================================== ============== ========================== =========
Parameter                           Limit          tt / ss_cold / ff_hot      Unit
=================================== ============== ========================== =========
Residual WE - RE, 600 us after t0   5 max          0.086 / 0.033 / 0.321      mV
Residual WE - RE, 700 us (stretch)  1 max (tt)     0.086                      mV
Kick, 1 us mean, period to 600 us                  0.13 / 0.14 / 0.38         mV
Time from t0 to TRIP                               91.5 / 91.7 / 91.3         us
Time from t0 to abs(V_C) < 10 mV                   101.3 / 88.2 / 113.0       us
Time from t0 to 1 us mean < 1 mV                   180.0 / 130.2 / 180.4      us
Latch offset sigma (extracted)      3 max          0.93                       mV
Comparator systematic offset                       -0.32 / -0.38 / +0.14      mV
Clamp OTA offset sigma              1.5 max        0.85                       mV
Clamp transconductance G            2 to 6.8       3.24 / 2.90 / 3.49         mS
Sampled clamp pole                  0 to 0.9       0.26 / 0.30 / 0.31
Continuous clamp phase margin       60 min         81.5 / 85.1 / 77.6         deg
IDAC DNL, worst of 40               0.5 max        0.080                      LSB
IDAC INL, worst of 40               0.5 max        0.069                      LSB
IDAC full scale, 0 to 2.2 V         598.5 to 661.5 641.3 / 638.4 / 644.2 min  uA
Bias start-up from EN               20 max         4.02 / 3.58 / 4.37         us
Missing-clock timer, VDD 1.08/1.32  10 to 30       18.7 / 27.8 / 11.0 min     us
Power during recovery               300 max (tt)   248.7 / 184.5 / 370.0      uW
Shutdown current at 85 C            5 max          0.38 / 0.24 / 0.74         uA
=================================== ============== ========================== =========

The sequencer is not simulated in transistors. Its power from the
sg13g2_stdcell flow is 0.357 uW at the fast corner and 100 kHz (flow bench of
the CI run named above), beside the 248.7 uW that the channel draws in
recovery at tt.

While S_LIN is open the clamp OTA output rests at a rail, so each closure
gives WE - RE a kick of 10 to 20 ns. In the period that ends 600 us after t0
the peak excursion is 40 mV at tt, while its 1 us mean stays within 0.13 mV.

A clock that stops is caught by the missing-clock timer, which resets the
sequencer to IDLE, where S_IDLE recovers the electrode passively. At tt a
clock stopped low in the last slewing window takes 5.20 nC past balance and
leaves 0.83 mV after 800 us; stopped low in CLAMP 1.60 nC and 0.03 mV; stopped
high in SLEW nothing and 0.28 mV. With VDDH up 50 us before VDD, no hv switch
gate rises above 0.36 V and 0.02 pC reaches WE.

4.1 Mismatch at the three corners
---------------------------------

The table gives the 40-sample offset sigmas at every corner. The ss_cold and
ff_hot columns come from ``make mismatch`` (2026-12-23, working tree of commit
a4b1095 with the comparator extracted, outside CI); the tt column comes from
the CI run named in section 4. The IDAC linearity rows give the worst of the
40 samples; their ss_cold and ff_hot columns come from the idac_lin bench of
``make mismatch`` run on the working tree of commit 928cc1f with the bench
that drives the cells through kpc_ls (2026-12-23, outside CI).

=================================== ========== ======= ======= ======= ====
Parameter                           Limit      tt      ss_cold ff_hot  Unit
=================================== ========== ======= ======= ======= ====
Latch offset sigma, extracted       3 max      0.933   0.873   1.380   mV
Clamp OTA offset sigma, schematic   1.5 max    0.849   0.842   0.860   mV
IDAC DNL, worst of 40, schematic    0.5 max    0.080   0.083   0.072   LSB
IDAC INL, worst of 40, schematic    0.5 max    0.069   0.071   0.063   LSB
=================================== ========== ======= ======= ======= ====

5. Passive recharge
===================

The comparison with passive recharge on the same load is taken from the
real-number model, which is not built in this release. The section stays open
in ``signoff/pending``.
