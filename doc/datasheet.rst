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
starts (t0) when the gap ends, and NREC counts from t0. EN low, VDD below about
0.8 V or a lost clock reset it to IDLE asynchronously. EN low also opens RE.

======= ============ ===================== ===================== ==============
State   RE           WE                    Clamp OTA             Comparator
======= ============ ===================== ===================== ==============
IDLE    VCM          open                  biased, disconnected  idle
STIM    VSS          IDAC, CODE cells on   disconnected          idle
GAP     VSS          open                  disconnected          idle
SLEW    VCM          ND in drive window    C_H tracks in phase   every period
CLAMP   VCM          OTA in drive window   C_H tracks in phase   idle
======= ============ ===================== ===================== ==============

3.2 Recovery period
-------------------

Each 10 us period of SLEW and CLAMP is cut into phases by kpc_clkgen from CLK
with RC taps on kit cells. The table gives the typical times from the CLK
edge named, from the schematic of kpc_clkgen at tt.

=============================== ======================= ==========
Event                           Edge                    Time
=============================== ======================= ==========
ND and S_LIN open               CLK rising              at once
sampling and top-plate reset    CLK rising              69 ns
top-plate reset opens (sample)  CLK falling             at once
sampling switches open          CLK falling             69 ns
S_2 to VTH and VCM              CLK falling             129 ns
LATCH                           CLK falling             346 ns
strobe of the trip register     CLK falling             465 ns
drive window opens              CLK falling             589 ns
=============================== ======================= ==========

A missing-clock timer (a bias current into 6 pF, recharged at every CLK edge)
opens ND and S_LIN and resets the sequencer when no edge comes for 12 to 22 us.

4. Characteristics
==================

CHARACTERISTICS_TABLE

5. Passive recharge
===================

The comparison with passive recharge on the same load is taken from the
real-number model, which is not built in this release. The section stays open
in ``signoff/pending``.
