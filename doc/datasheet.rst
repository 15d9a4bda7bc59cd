==============================
kakpulseclamp datasheet
==============================

1. Description
==============

kakpulseclamp is a single-channel neural stimulator hard macro in IHP SG13G2
for the stimulation front end of an implantable deep-brain neuromodulation
chip. A 6-bit current DAC of hv PMOS cascode cells drives a monophasic pulse
into the working electrode WE while the return electrode RE is held at VSS.
Recovery follows the active pulse-clamp method of "On-Chip Active Pulse-Clamp
Stimulation (APCS) for Rapid Recovery, Charge-Balanced Neural Stimulation"
(sections II and III). RE is switched to VCM and an hv NMOS pull-down (ND)
discharges WE toward VSS in pulses. During the first microsecond of every
clock period ND is off, no current flows in the load and WE - RE equals the
double-layer voltage V_C. A sampled comparator trips when V_C falls below
V_TR, and the clamp OTA then turns the held error into current until V_C is
zero. The main figure is the residual WE - RE 600 us after recovery starts,
which stays below 0.4 mV at every corner against a 5 mV limit.

The macro holds five analog blocks (bias, IDAC, sampled comparator, clamp OTA,
hv switch bank with its level shifters), a phase generator built from kit
standard cells, and a synthesisable sequencer.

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
EN                            in     1.2 V    low is shutdown (OFF)
CLK                           in     1.2 V    100 kHz, high is the sampling phase (3.2)
START                         in     1.2 V    starts one stimulus and recovery
CODE[5:0]                     in     1.2 V    stimulus amplitude in 10 uA steps
NSTIM[5:0], NGAP[5:0]         in     1.2 V    pulse and gap lengths in clock periods
NREC[6:0]                     in     1.2 V    recovery length from t0 in clock periods
MODE[1:0]                     in     1.2 V    recovery after the gap (3.1)
TRIP, BUSY                    out    1.2 V    handover seen, sequence running
============================= ====== ======== ==============================================

START is asynchronous. It is sampled by a single flop at every rising CLK
edge in IDLE, so it must stay high across one rising edge (the benches hold it
for 10 us). A START edge close to a rising edge starts the sequence at that
edge or at the next one, and the trip register is cleared in either case. The
sequence opens with one PREP period, so STIM starts one period after the edge
that took START. START held high starts a new sequence after one IDLE period.
START while BUSY is high is ignored. CODE, NSTIM, NGAP, NREC and MODE must be
stable from the START edge until BUSY falls. A length of 0 counts as one
period.

The benches feed VCM through 10 ohm with 100 nF of decoupling, VTH through
1 kohm, IREF from a 10 uA sink with 10 Mohm in parallel, and every logic pin
through 1 to 10 kohm from kit inverters with 5 ns edges.

3. Operation
============

3.1 Sequence
------------

The sequencer steps through the states below on rising edges of CLK. Recovery
starts (t0) when the gap ends, and NREC counts from t0. EN low, VDD below its
good threshold (0.61 to 0.79 V over the crossings) or a lost clock reset it to
IDLE asynchronously. In IDLE and OFF (EN low) S_IDLE holds WE and S_RECM
holds RE at VCM. Both are decoded from the sequencer state, so a lost clock or
EN low leaves the electrode pair shorted through the spread resistance and the
switches (time constant about 130 us). TRIP is held cleared through PREP. The
IDAC reference is on in PREP and STIM only, so it settles for one period
before the first cell turns on and draws nothing from VDDH in IDLE and
recovery.

MODE selects the recovery that follows GAP, as the table below gives. In
every mode t0 comes 10 us × (1 + NSTIM + NGAP) after the edge that took START.
Only SLEW compares and sets TRIP, so TRIP stays low in MODE 01 and 10.

====== ========================== =============================================
MODE   Recovery                   States from t0
====== ========================== =============================================
00     slewing, then clamp        SLEW until the trip, then CLAMP
01     clamp from t0              CLAMP
10     passive recharge           PASSIVE
11     as 00                      SLEW until the trip, then CLAMP
====== ========================== =============================================

The sequencer's outputs follow the state as the next table gives. ND and
S_LIN close only in the drive window of each period (3.2).

======= ============ ===================== ===================== ============== ===== ==== =======
State   RE           WE                    Clamp OTA             Comparator     BUSY  REF  TRIP
======= ============ ===================== ===================== ============== ===== ==== =======
OFF     VCM          VCM through S_IDLE    bias off              clocks gated   low   off  low
IDLE    VCM          VCM through S_IDLE    biased, disconnected  idle           low   off  held
PREP    VCM          VCM through S_IDLE    biased, disconnected  idle           high  on   low
STIM    VSS          IDAC, CODE cells on   disconnected          idle           high  on   low
GAP     VSS          open                  disconnected          idle           high  off  low
SLEW    VCM          ND in drive window    C_H tracks in phase   every period   high  off  rises
CLAMP   VCM          OTA in drive window   C_H tracks in phase   idle           high  off  by MODE
PASSIVE VCM          VCM through S_IDLE    biased, disconnected  idle           high  off  low
======= ============ ===================== ===================== ============== ===== ==== =======

TRIP is high in CLAMP after SLEW (MODE 00 and 11) and low in CLAMP from t0
(MODE 01). In the period where TRIP rises, the OTA already drives the drive
window.

3.2 Recovery period
-------------------

Each 10 us period of SLEW and CLAMP is cut into phases by kpc_clkgen from CLK
with RC taps on kit cells. The table gives the times from the CLK edge named,
from the clkgen bench on the schematic at tt (CI run named in section 4). The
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

Recovery runs with CLK high for 0.8 to 1.2 us and low for 8 to 10 us (about
93 to 109 kHz at 7 to 13 % duty). Every phase is timed from a CLK edge, so the
phase delays and their non-overlap do not depend on the period, and every low
phase must end before the missing-clock timer fires (11.0 us at ff_hot). The
clkgen bench ran at both ends of that range at the three corners and both
ends of VDD (``make clock-range``, 2026-12-24, schematic, outside CI, on the
bench of the CI run named in section 4). The table gives the worst figure of
each end over its nine runs.

=================================== ================= ================= =====
Figure                              0.8 us / 10 us    1.2 us / 8 us     Unit
=================================== ================= ================= =====
Least non-overlap of the phases     37.5              37.5              ns
Missing-clock timer                 11.03 to 27.88    11.03 to 27.88    us
Flag while CLK runs, highest        0.87              0.87              % VDD
Timer recharge at each edge         99.98 min         99.98 min         %
=================================== ================= ================= =====

The residual figures of section 4 are taken at 100 kHz and 1 us high, the
benches' clock.

3.3 Shutdown, lost clock and power-up
-------------------------------------

EN low resets the sequencer to OFF, turns the bias off and gates the clock
phases. S_IDLE and S_RECM stay closed, so a pulse's charge leaves the
electrode through 2 kohm as in IDLE. With EN falling 30 us after t0 of a 13 nC
pulse, 0.24 mV of V_C is left 800 us after the start of the run (enlow bench,
tt). Shutdown current is below 1 uA at every corner.

A missing-clock timer opens ND and S_LIN and resets the sequencer when no
CLK edge comes for 11.0 to 27.9 us over the corners and both ends of VDD
(18.7 us at tt). It is two RC timers (an rhigh resistor and about 3 pF each),
one charged while CLK is high and one while it is low, and either runs down
when CLK stops at the other level. S_IDLE then recovers the electrode
passively. At tt a clock stopped low in the last slewing window takes
5.20 nC past balance and leaves 0.83 mV after 800 us, stopped low in CLAMP
1.60 nC and 0.03 mV, and stopped high in SLEW nothing and 0.28 mV.

Every level shifter holds its switch open and the IDAC mirror off until VDD
is good. With VDDH up 50 us before VDD, no hv switch gate rises above 0.39 V
and 0.02 pC reaches WE at any corner (CI run of section 4).

4. Characteristics
==================

The characteristics below come from the CI run of commit b1d7592
(``.ci/run`` in a fresh clone with an empty HOME, 2026-12-24). Blocks are
simulated from their schematics with estimated wire loads, except the sampled
comparator, which is extracted from its layout (capacitance only) in every
bench that holds it. Figures marked model come from the real-number model with
its parameters taken from block runs at the same corner in the same bench. Corners
are tt (27 C, 1.2 V, 3.3 V), ss_cold (0 C, 1.08 V, 2.97 V) and ff_hot (85 C,
1.32 V, 3.63 V). Mismatch figures are 40 fixed-seed samples at tt. The last
column names what was simulated: schematic (the blocks from their
schematics), sch + ext (schematic blocks with the extracted comparator),
extracted (the comparator alone, extracted) or model.

=================================== ============== ========================== ====== =========
Parameter                           Limit          tt / ss_cold / ff_hot      Unit   Source
=================================== ============== ========================== ====== =========
Residual WE - RE, 600 us after t0   5 max          0.085 / 0.033 / 0.322      mV     sch + ext
Residual WE - RE, 700 us (stretch)  1 max (tt)     0.085                      mV     sch + ext
Kick, 1 us mean, period to 600 us   5 max          0.13 / 0.12 / 0.39         mV     sch + ext
Time from t0 to TRIP                               91.5 / 91.7 / 91.3         us     sch + ext
Time from t0 to abs(V_C) < 10 mV                   101.5 / 88.2 / 113.3       us     sch + ext
Time from t0 to 1 us mean < 1 mV                   180.2 / 130.3 / 180.3      us     sch + ext
Time from t0 to abs(V_C) < 10 mV    10 % of above  101.8 (0.32 %)             us     model
Latch offset sigma                  3 max          0.93                       mV     sch + ext
Comparator systematic offset                       -0.32 / -0.38 / +0.14      mV     extracted
Clamp OTA offset sigma              1.5 max        0.85                       mV     schematic
Clamp transconductance G            2 to 6.8       3.24 / 2.90 / 3.49         mS     schematic
Sampled clamp pole                  0 to 0.9       0.31 / 0.35 / 0.33                schematic
Continuous clamp phase margin       60 min         85.4 / 88.0 / 82.7         deg    schematic
OTA node x, lowest and highest                     0.049 to 2.18 / 0.049 to   V      sch + ext
                                                   2.24 / 0.050 to 2.09
ND on-resistance at 0.55 mA         100 max        35.4 / 36.1 / 37.8         ohm    schematic
IDAC DNL, worst of 40               0.5 max        0.080                      LSB    schematic
IDAC INL, worst of 40               0.5 max        0.069                      LSB    schematic
IDAC full scale, 0 to 2.2 V         598.5 to 661.5 641.3 / 638.4 / 644.2 min  uA     schematic
IDAC full scale, first STIM period  598.5 to 661.5 646.8 / 643.6 / 650.5 max  uA     schematic
Bias start-up from EN               20 max         4.02 / 3.58 / 4.37         us     schematic
Missing-clock timer, VDD 1.08/1.32  10 to 30       18.7 / 27.8 / 11.0 min     us     schematic
Power during recovery               300 max (tt)   215.0 / 154.4 / 332.8      uW     sch + ext
Shutdown current at 85 C            5 max          0.38 / 0.24 / 0.76         uA     sch + ext
V_C at the end of STIM, error       10 % (own)     +1.82 / +1.37 / +2.30      %      sch + ext
Slewing drive across the electrodes 0.78 min (own) 0.797 / 0.795 / 0.797      V      model
=================================== ============== ========================== ====== =========

The sequencer is not simulated in transistors. Its power from the
sg13g2_stdcell flow is 0.403 uW at the fast corner and 100 kHz (flow bench of
the CI run named above), beside the 215.0 uW that the channel draws in
recovery at tt. The IDAC reference is off in recovery, and the full-scale
current averaged over the first STIM period, one period after the reference
turns on, is 0.9 % above the settled value; with the reference on from the
start of the run the first-period mean is the same, so the excess is the
cells' own turn-on (design notes, section 8).

The clamp OTA is Miller-compensated: its 1.35 pF capacitor returns through
the switch bank to WE while S_LIN is closed and to VCM otherwise, so the ND
edges of SLEW never reach its first-stage output x. In the case past
compliance (``make compliance``, code 63 for 150 us) x stayed between 0.049
and 2.99 V at tt and between 0.050 and 3.00 V at ff_hot, with the same
residual as the bench pulse. The OTA's tail, the well of its input pair,
rises with x, so the drain-well junction of the input device stays
reverse-biased (x - tail at most -6 mV at tt, design notes section 9).

The sequencer's flow (flow bench) routes without violation, and the kit's
KLayout DRC finds no marker on its final GDS apart from 9 minimum-density
markers, which are left to the chip's fill. Its worst hold slack is
0.091 ns at the slow corner with maximum RC and 0.075 ns at the fast corner
with minimum RC, with a 5 % derate. START reaches the D input of exactly one
flop of the synthesized netlist, the prep flop.

While S_LIN is open the clamp OTA output rests at a rail, so each closure
gives WE - RE a kick of 10 to 20 ns. In the period that ends 600 us after t0
the peak excursion is 43 mV at tt, while its 1 us mean stays within 0.13 mV.

The differential electrode voltage of the channel bench at the three corners
is plotted below (CI run named above, comparator extracted). The recovery
panel draws the 1 us moving mean of WE - RE, as the kick row reads it.

.. image:: channel_corners.png

4.1 Mismatch
------------

The table gives the 40-sample figures at every corner. The tt column comes
from the CI run named in section 4. The ss_cold and ff_hot offset columns
come from ``make mismatch`` (2026-12-23, working tree of commit a4b1095 with
the comparator extracted, outside CI), and the IDAC columns from the idac_lin
bench of ``make mismatch`` on the working tree of commit 928cc1f (2026-12-23,
outside CI).

=================================== ========== ======= ======= ======= ====
Parameter                           Limit      tt      ss_cold ff_hot  Unit
=================================== ========== ======= ======= ======= ====
Latch offset sigma, extracted       3 max      0.933   0.873   1.380   mV
Clamp OTA offset sigma, schematic   1.5 max    0.849   0.842   0.860   mV
IDAC DNL, worst of 40, schematic    0.5 max    0.080   0.083   0.072   LSB
IDAC INL, worst of 40, schematic    0.5 max    0.069   0.071   0.063   LSB
=================================== ========== ======= ======= ======= ====

The clamp settles to its own offset, so the residual's spread is that of the
sampled loop: the OTA input pair, the hold switch and its dummy, the output
stage's balance and the kick at each S_LIN closure. It is read from the loop
bench, whose sampled clamp starts 20 mV off: the settled held error is the
mean of the held errors of the periods from 150 us to 190 us after the step,
which agree within 10 uV.

The table gives the settled held error as the mean plus and minus three
sigma of 40 samples at every corner, with the Miller return of this release
(loop bench of ``make mismatch-residual``, 2026-12-24, with the loop
bench's sources as in commit b1d7592, schematic, outside CI; the channel
samples of that target were not run).

=================================== ========== ======= ======= ======= ====
Parameter                           Limit      tt      ss_cold ff_hot  Unit
=================================== ========== ======= ======= ======= ====
Settled held error, mean                       -0.015  -0.113  0.196   mV
Settled held error, sigma                      0.962   0.953   0.974   mV
Settled held error, mean + 3 sigma  5 max      2.87    2.75    3.12    mV
Settled held error, mean - 3 sigma  -5 min     -2.90   -2.97   -2.73   mV
Sampled clamp pole, lowest of 40    0 min      0.19    0.22    0.28
Sampled clamp pole, highest of 40   0.9 max    0.37    0.42    0.37
Phase margin, least of 40           60 min     82.7    84.9    80.5    deg
=================================== ========== ======= ======= ======= ====

The earlier table of this section read the held error 41 us after the step,
before the loop settled, so its mean of about +0.5 mV was the decay of the
step and not an offset. Three channel samples at tt were run before the
Miller return (working tree of commit ee4d699): two gave a residual of
1.036 mV and 1.091 mV 600 us after t0, against 0.086 mV without mismatch,
and the third stopped with "timestep too small" at a CLK edge 20 us after t0
(section 9.2). They were not repeated in this release.

4.2 Crossings
-------------

Every block's shortest bench ran once at the crossings that the ranges allow
(``make crossings``: ss at 85 C with both supplies low, ff at 0 C with both
high, tt with VDD 1.08 V and VDDH 3.63 V, and each passive corner against the
opposite transistor corner; 2026-12-23, outside CI). Every row was met except
one clkgen case, listed in section 9. The channel ran at the two crossings
where the clamp is slowest and fastest (``make crossings-channel``,
2026-12-23, working tree of commit 928cc1f, compensation returned to VSS).
With the Miller return and the reference enable of this release, the channel
at ff and 0 C gave a residual of 0.011 mV, a kick of 0.29 mV and t10 of
115.9 us (2026-12-24, the sources of commit d9242e8); the clkgen bench was
rerun at every crossing on the sources of commit ef44abf.

============================ ======================= =======================
Figure                       ss, 85 C, supplies low  ff, 0 C, supplies high
============================ ======================= =======================
Residual 600 us (5 mV max)   0.313 mV                0.011 mV
t_trip and t10               91.6 and 88.0 us        91.4 and 115.7 us
Recovery power               not measured            266.2 uW
============================ ======================= =======================

The recovery power at ff and 0 C comes from the run on the sources of commit
d9242e8 named above; at ss and 85 C it has not been measured on a netlist
with the reference enable. The specification judges recovery power at
typical only. The design notes (section 4) give the block figures at every
crossing.

5. Passive and active recovery
==============================

MODE selects the recovery (section 3.1), so the same pulse (code 13, 300 us,
200 us gap) was run on transistors in each mode at tt, with the comparator
extracted (``make modes``, 2026-12-24, outside CI, on commit 4e038c1, whose
channel still had the single-output level shifters and the EN pad
capacitance that this release did not keep, design notes section 9; mode 00
is the channel bench of the CI run named in section 4). In
passive recharge S_IDLE and S_RECM short both electrodes to VCM, so WE - RE
reads the switches and not the electrode, and the table gives the
double-layer voltage V_C 600 us after t0 as well, read from each run's
record. Every run delivered its pulse: V_C at the end of STIM was 0.662 V,
1.8 % above the pulse charge over 60 nF.

=============================== ============ ============ ============ ====
Figure (tt, transistors)        MODE 00      MODE 01      MODE 10      Unit
=============================== ============ ============ ============ ====
Recovery                        slew, clamp  clamp        passive
t10 (abs(V_C) within 10 mV)     101.5        157.3        518.5        us
Quiet time of the 1 us mean     180.2        212.5        369.1        us
Residual WE - RE at 600 us      0.085        0.085        0.160        mV
abs(V_C) at 600 us              0.085        0.085        5.17         mV
=============================== ============ ============ ============ ====

With the clamp from t0 the first stage starts saturated and the output sinks
its largest current (251 uA at tt) until the error comes within its linear
range, so it reaches 10 mV 56 us later than slewing and clamping, and settles
to the same offset. Passive recharge leaves 5.17 mV across the double layers
600 us after t0, above the 5 mV of the residual row, which is why the channel
recovers actively. The real-number model runs the same comparison on the same
load (model bench, tt, CI run named in section 4). The table gives the time
from t0 until abs(V_C) stays within each level.

============================== ============ ============ ====
Level                          Active       Passive      Unit
============================== ============ ============ ====
V_TR = 20 mV                   84.6         432.0        us
10 mV                          101.8        517.5        us
1 mV                           136.8        801.7        us
============================== ============ ============ ====

.. image:: passive_active.png

6. DC level over 500 pulses
===========================

The model repeats the bench pulse 500 times, each START one period after
BUSY falls, and records V_C before every pulse. After the last pulse V_C is
0.0077 mV, and no level in the record exceeds 0.0077 mV (model bench, tt, CI run
named in section 4). The clamp leaves V_C at its own offset, and S_IDLE
returns it toward zero in IDLE, so no charge builds up from pulse to pulse.

.. image:: dc_level.png

7. Real-number model
====================

``model/kpc_model.sv`` runs the sequencer RTL itself with real-valued stand-ins
for the analog blocks. The electrode pair is linear between switch events, so
V_C is advanced exactly from one event to the next. The model bench takes the
parameters below from block runs at the same corner and compares the model's
t10 with that of its own transistor channel (CI run named in section 4, tt:
101.8 us against 101.5 us).

=================================== ============ ============================
Parameter                           Value        Block run
=================================== ============ ============================
OTA first-stage gain A1             15.6         ota_offset, input sweep
OTA output transconductance gm2     208 uS       ota_offset, input sweep
G = gm2 A1                          3.24 mS      ota_offset, input sweep
class-A source, largest sink        40.1, 251 uA ota_offset, input sweep
Clamp offset, settled held error    0.0087 mV    loop, 150 to 190 us after step
ND on-resistance                    35.4 ohm     switches
S_RECM and VCM source               35.1 ohm     switches
S_IDLE, S_REG                       22.4, 70.6   switches (ohm)
IDAC current at code 13             132.4 uA     idac_code
comparator trip offset              -0.32 mV     comp_trip
strobe, ND window, S_LIN window     477, 600,    clkgen (ns after CLK falling)
                                    124
missing-clock timer                 18.7 us      clkgen
=================================== ============ ============================

The model prints every parameter value that it used, and the bench fails
when one differs from what it passed, is missing or comes with a warning. The
clamp offset is the sampled clamp's settled held error from the loop bench at
the same corner (0.0087 / -0.086 / 0.214 mV at tt / ss_cold / ff_hot, model-only
bench of the CI run named in section 4, whose 500-pulse DC level is 0.0077 /
-0.076 / 0.190 mV), which
is not the same quantity as the channel's residual (0.085 / 0.033 / 0.322 mV):
the loop bench starts 20 mV off with no slewing and no kick history. At the
end of the model bench's run (t0 + 150 us) V_C is -0.390 mV in the model and
-0.494 mV on transistors. A model-only bench (block runs and the model, no
transistor channel) runs at every corner and holds the model's slewing drive
across the electrodes, which the ND on-resistance sets, at 0.78 V or more.

The sequencer bench (``make seq``) runs the RTL inside the model in Icarus and
checks every sequencer output against the state table of section 3.1 after
each change and each rising CLK edge, in every MODE, together with state
order and phase lengths for lengths from 0 to the largest, the handover
within the tripping period, a recovery that never trips, two pulses in a
row, START held high, during recovery and inside the capture window (taken
one edge late), the reset release edge, EN low, a lost clock and VDD not
good in every state, the cells of every CODE, the switch pairs that must
never close together, that every strobe reads a sample of its own period,
the delivered pulse and V_C after each bench pulse. It reports no failure in
55 kinds of check. Six planted slips of the RTL are each caught by it.

8. Plots
========

The clamp loop gain at the three corners (loop bench, schematic) and the IDAC
linearity at tt (idac_lin bench, schematic, nominal and mismatch samples) are
plotted below, with the comparator layout.

.. image:: loop_gain.png

.. image:: idac_linearity.png

.. image:: kpc_comp_layout.png

9. Unmet rows and open items
============================

The items below are not met or not built in this release. Each is listed in
``signoff/pending`` with its reason and attempts.

9.1 Channel run time
--------------------

One channel transient of 1265 us takes 20 to 35 CPU minutes at tt on one
thread, against the 12-minute target. The CI run named in section 4 took
40.1 minutes of wall time on 8 cores and 210.7 CPU minutes, over the aims of
30 minutes and 150 CPU minutes, with nothing else running. Its three channel
runs took 30.0 to 30.6 minutes each, against about 20 in the CI run of commit
644cbc0 (27.2 minutes and 143.1 CPU minutes), while the loop bench alone takes
13.9 CPU seconds as it did then; the cause was not isolated. The model-only
bench and the ND fault's reruns of it add about 14 CPU minutes. The CI run of
commit 1188fc5, whose sources differ from those of b1d7592 in documents only,
took 67.5 minutes and 357.8 CPU minutes on 2026-12-25, with channel runs of
50.3 to 51.3 minutes: on this machine the same sources ran 1.7 times slower
from one day to the next, and a 2-core machine would need at least 179
minutes at that speed. Six attempts are recorded in ``signoff/pending``.

9.2 Channel robustness at looser tolerance
------------------------------------------

At reltol 1e-3 the channel transient stops where ND's drive window opens in
the first SLEW period, where a Newton iterate of the kit's PSP103 model
reaches nan and every retry starts from it. At the reference settings (gear,
reltol 1e-4) every channel-type bench completes. One of three channel
mismatch samples run outside CI stopped at a CLK edge (section 4.1), and two
netlist changes tried in this release (single-output level shifters and
1 pF on the EN pad) stopped the channel 1 ns after a CLK rise at one corner
each, so neither was kept (design notes, section 9).

9.3 Clock generator at one crossing
-----------------------------------

At ff with wcs passives, 85 C and VDD 1.32 V the clkgen bench stops with
"timestep too small" 80 ns after the third falling edge of CLK. The same
bench completes at every corner of CI, at the other crossings and at both
ends of the CLK range of section 3.2.
