==============================
kakpulseclamp design review
==============================

1. Scope
========

The architecture was reviewed before design work by reading and hand
calculation, with one numerical draw of IDAC unit errors and no circuit
simulation. The cases below are the ones that held against the plan, with the
fix that was built and the run or test that covers each. A second set of three
cases was raised against the plan later and is entered in section 3.

2. Findings of the architecture review
======================================

The table lists every finding with its failing case, severity, fix and the
covering run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain common-source output gives G of 11 to 17 mS, so the sampled
       clamp multiplies the error by -0.6 to -1.5 per period and limit-cycles.
     - serious
     - G is set to about 3.4 mS. The second-review case in section 3 showed
       that output degeneration leaves no headroom at VCM, so G is set in the
       first stage by a resistive load (A1 about 23 dB) and the output NMOS
       source stays at VSS. The class-A source is cascoded.
     - Rows clamp_pole and loop_pm (loop bench), project row clamp_gain
       (ota_offset bench prints G at every corner), channel residual rows.
   * - R2
     - A 1 Gohm tissue tie to VSS puts -8.2 mV on WE - RE in IDLE.
     - serious
     - The channel bench ties the tissue node to VCM, starts both double
       layers at 0 V and takes the pre-pulse value as the mean over the last
       IDLE period.
     - Channel bench prints pre_pulse_mv, held by project row
       pre_pulse_level (within 0.1 mV).
   * - R3
     - Nothing opened the IREF diode, so the 10 uA bench sink drew from VDDH in
       shutdown.
     - serious
     - ENH opens the reference branch, pulls the unit gate line to VDDH and
       ties IREF to VSS.
     - Row shutdown_current, with the IREF sink left on in the shutdown
       bench.
   * - R4
     - With VDDH up before VDD, level-shifter latches settle at random and can
       short VCM to VSS or dump IDAC charge into WE.
     - serious
     - A VDD-good detector in kpc_bias drives CLRH, which forces every
       kpc_ls open and turns the IDAC off, and VGOOD holds the sequencer in
       reset.
     - powerup bench (VDDH up 50 us before VDD), project rows
       powerup_gate_drive and powerup_charge at every corner; startup bench,
       project rows vdd_good_threshold and clear_margin at 0 and 85 C with
       VDDH at 2.97 and 3.63 V.
   * - R5
     - A clock stuck low in SLEW keeps ND on and removes 48 nC past balance.
     - serious
     - A missing-clock timer in kpc_clkgen opens ND and S_LIN and resets the
       sequencer to IDLE. Its time is set by two RC timers (an rhigh
       resistor and about 3 pF of cap_cmim each), one charged in each CLK
       phase, 11 to 28 us over the corners and both ends of VDD.
     - Project row missing_clock_timer (clkgen bench); stopclk bench (CLK
       stopped low in SLEW, low in CLAMP and high in SLEW), project rows
       stopped_clock_charge and stopped_clock_residual.
   * - R6
     - With a unit sigma of 3 %, 26 % of 40-seed sets exceed 0.5 LSB DNL.
     - serious
     - 63 separate 16 um^2 unit instances (about 0.55 % sigma), no m=.
     - Rows idac_dnl and idac_inl (40 samples).
   * - M1
     - The trip comes about 91 us after t0, and path resistance moves t10.
     - minor
     - The model takes the slewing path resistance, latch offset and IDAC
       current from block runs at the same corner. t10 is taken on V_C in
       both.
     - Row model_agreement (model bench, which prints every parameter).
   * - M2
     - 3 sigma of a 1.2 mV OTA offset plus 1.5 mV systematic exceeds 5 mV.
     - minor
     - OTA offset target 1.0 mV sigma.
     - Row ota_offset_sigma (40 samples).
   * - M3
     - The output stage needs 41 uA at typical to keep 30 uA at ss_cold.
     - minor
     - Power budget carried with a 41 uA class-A source.
     - Row power_recovery (channel bench).
   * - M4
     - No corner pairs low VDD with high VDDH, or fast with cold.
     - minor
     - Crossing runs before the corners close.
     - ``make crossings`` (each block's shortest bench at four crossings)
       and ``make crossings-channel`` (ss at 85 C with low supplies, ff at
       0 C with high supplies), recorded in the design notes; the open
       clkgen case is listed in signoff/pending.
   * - M5
     - CI may need ten channel transients of 6 to 18 minutes.
     - minor
     - Faults aimed at short benches; channel wall time recorded.
     - The planted OTA fault aims at the loop bench. Wall time in the README.
   * - M6
     - The 1.5 mV stretch latch offset may be out of reach.
     - minor
     - No change; stretch row.
     - Stretch row latch_offset_sigma_stretch.

3. Cases of the second review
=============================

Each case was checked with the shortest run that could show it. The table
gives the result and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Result and fix
     - Covered by
   * - 1
     - EN high while VDD ramps: the sequencer flops power up at random with
       reset inactive and can start an unrequested pulse.
     - Held for the plan. The sequencer now has an asynchronous reset from EN,
       VGOOD and the missing-clock flag, released through a two-flop
       synchroniser, so it comes up in IDLE with WE open. The level-shifter
       clear and VGOOD come from the same detector.
     - Icarus reset test from unknown flop states (seq bench), project row
       seq_reset_safe, and row seq_reset.
   * - 2
     - Degenerating the class-A output to set G drops about 0.5 V, and with
       Vdsat the output NMOS needs 0.84 V against 0.825 V at WE.
     - Held (DC sweep of the degenerated device at all three corners). Fixed
       as suggested: resistive first-stage load, output source at VSS.
     - Rows loop_pm and clamp_pole, project row clamp_gain.
   * - 3
     - At V_C = 1.3 V the WE-side top plate is driven to about -0.68 V, and a
       thin input device sees about 2 V.
     - Held for the plan. Each top plate has an lv NMOS follower (gate at
       VLCM, drain at VDD) and an lv PMOS follower (gate at VLCM, drain at
       VSS), both off near the trip point, and the sampling switches are long
       (L = 4 um) to limit the kick when they close on a far electrode. The
       top plates stay between 0.02 and 1.06 V at WE - RE = 1.4 V.
     - comp_stress bench, project row comp_thin_gate_stress (margin against
       1.1 VDD at every corner).

4. Landing review of the first cut
==================================

The first cut was read against the specification and the plan, with block
runs, an Icarus run of the sequencer and a CI run in a fresh clone. The table
gives each failing case, the fix and the run or row that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - trip_q was cleared only by a strobe outside recovery, and the strobe
       runs only in SLEW, so every pulse after the first went from GAP to
       CLAMP without slewing.
     - serious
     - trip_q is cleared from the CLK domain for the first period of STIM.
     - Icarus test with two pulses and the strobe only while CMPEN is high
       (project row seq_two_pulse); pulses bench on transistors with NSTIM 5,
       NGAP 2 and NREC 20 (project row second_pulse_trip).
   * - L2
     - The missing-clock timer fired at 9.2 us at ff with VDD 1.08 V, inside
       the 9 us low phase.
     - serious
     - Time set by rhigh resistors and cap_cmim capacitors: two timers of
       about 3 pF, one charged in each CLK phase. It is centred at 18.7 us
       at tt, because the kit's R C spread (2.5 to 1 over the corners) puts
       ff_hot under 10 us when tt is 15 us.
     - Project row missing_clock_timer at every corner with VDD at 1.08 V and
       1.32 V.
   * - L3
     - WE floated in IDLE and drifted toward 35 mV on the off cells' leakage.
     - serious
     - S_IDLE holds WE at VCM in IDLE and OFF, decoded from the sequencer
       state and not gated by kpc_clkgen.
     - idle bench, project row idle_offset at every corner.
   * - L4
     - Every S_LIN closure kicks WE - RE while the OTA output rests at a rail.
     - minor
     - The channel bench prints kick_600_mv (largest excursion of the 1 us
       moving mean) and quiet_1mv_us. Parking the output at the diode level
       was tried and made the kick worse, so it was not built.
     - Project row kick_600us at every corner; quiet time in the datasheet.
   * - L5
     - Recovery power 338 uW at tt against 300 uW.
     - serious
     - Core halved, OTA stack halved with it, class-A source cut to 14 units.
     - Row power_recovery (attempt 2).
   * - L6
     - The loop and ota_offset benches biased the OTA from an ideal 10 uA.
     - serious
     - Each OTA in those benches is biased by its own kpc_bias.
     - Rows loop_pm, clamp_pole, clamp_gain.
   * - L7
     - A channel transient takes 25 to 55 minutes on one thread against 12.
     - serious
     - Partly fixed. kpc_clkgen switches its taps and timer only where they
       are used, and the benches' clock keeps its breakpoints (design notes,
       sections 3.2 and 3.3): a channel run takes about 20 minutes at each
       corner, against the 12-minute target.
     - Listed in signoff/pending with the measured times and three attempts;
       CI time in the README with its run.
   * - L8
     - Ten slips planted in a copy of settle.tcl passed its tests, and a nan
       output stopped the suite.
     - serious
     - 52 known-answer tests; ``near`` rejects nan; the fixed count line in the
       Makefile is gone.
     - tests/test_settle.tcl and tests/mutants.tcl (20 planted slips, each
       must fail the suite), both in ``make test``.
   * - L9
     - kpc_bias XMG2 was an hv PMOS of W = 0.15 um.
     - serious
     - Eight 0.3u/10u PMOS in series against a 0.45u/1u NMOS; every device
       is at or above the kit's minimum.
     - Project rows vdd_good_threshold and clear_margin at 0 and 85 C with
       VDDH at 2.97 and 3.63 V.
   * - L10
     - Channel runs stopped with "timestep too small" at other solver
       settings and with other phase lengths.
     - serious
     - Partly fixed. The stops at CLK edges came from the bench's PULSE
       clock, whose end-of-rise breakpoint ngspice lost at some periods, so
       one step spanned the edge and a Newton iterate of the kit's PSP103
       (no voltage limiting) reached nan (design notes, sections 3.1 and
       3.2). The benches take CLK from an explicit PWL source. At the
       reference settings the short sequence, every channel-type bench and
       the past-compliance case complete; at reltol 1e-3 the channel still
       stops where ND's drive window opens (section 3.4).
     - The table of the design notes, section 3.4; ``make compliance``;
       the open part listed in signoff/pending under a reason that starts
       with tool:.
   * - L11
     - Latch offset sigma 3.11 mV at ff_hot.
     - serious
     - See the comparator entries of the design notes.
     - ``make mismatch``, figures in the datasheet.
   * - L12
     - ``make channel`` stopped before plotting whenever a row missed.
     - minor
     - The target plots whenever ngspice finished, lists missed rows and
       fails only when the run failed; the plot goes under build/.
     - ``make channel``.

5. Review of the changes
========================

The changes of the landing review were read once more by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - C1
     - A lost clock holds the drive window shut, so a clamp that holds WE in
       IDLE cannot run in the IDLE the timer resets into.
     - S_IDLE, decoded from the state and not from kpc_clkgen.
     - stopclk bench (CLK stopped low in SLEW, low in CLAMP and high in
       SLEW), project rows stopped_clock_charge and stopped_clock_residual.
   * - C2
     - A clamp running in IDLE sits at the OTA offset and fails the
       pre-pulse row.
     - S_IDLE instead of the clamp.
     - Rows pre_pulse_level and idle_offset.
   * - C3
     - OUT parked at VCM would sink about 0.35 mA from VCM.
     - Parking by a switch from x to OUT was tried instead and not adopted
       (design notes).
     - Project row kick_600us.
   * - C4
     - A two-pulse transistor case takes 2.1 ms, a long-pause leakage row
       seconds, and a logic bench with a strobe every period passes the
       faulty register.
     - Two pulses in Icarus with the strobe only while CMPEN is high; short
       phase lengths on transistors; the IDLE offset from 1 ms of IDLE that
       starts at 35 mV.
     - Rows seq_two_pulse, second_pulse_trip, idle_offset.
   * - C5
     - Power stays near 340 uW unless the core itself is halved.
     - Core halved, mirrored currents kept by ratio, source at 14 units.
     - Row power_recovery.

6. Landing review of the repairs
================================

The repaired channel was read against the specification with short loop and
Icarus runs, planted slips on copies, timing-only flow runs and a CI run in a
fresh clone. The table gives each case, its fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - EN low mid-recovery reset the sequencer to IDLE with re_vcm gated by
       EN, so RE floated and V_C decayed only through each double layer's
       10 Mohm (about 5.8 s from 0.65 V to 5 mV).
     - serious
     - re_vcm follows IDLE and recovery and is no longer gated by EN, so OFF
       closes S_IDLE and S_RECM like IDLE. The level shifters are cleared by
       VDD-good alone.
     - enlow bench (EN low 30 us after t0), project row en_low_residual;
       the reset test expects re_vcm = we_vcm = 1 with EN low (row
       seq_reset_safe); the seq bench drops EN in every state;
       shutdown_current unchanged.
   * - E2
     - The OTA's compensation capacitor returns to VSS, not as the
       specification's Miller compensation.
     - serious
     - The capacitor returns through the switch bank to WE while S_LIN is
       closed and to VCM otherwise, so it is a Miller capacitor in the drive
       window and the ND edges of SLEW never reach x.
     - Rows loop_pm and clamp_pole at every corner (loop bench, also run at
       ff with 0 C), kick_600us and residual_600us on the channel; the
       channel prints x's swing (x_min_v, x_max_v), also in ``make
       compliance``; the planted OTA fault, rebased.
   * - E3
     - Two slips of the residual window pass the tests of settle.tcl.
     - serious
     - Tests with disturbances inside [t0 + 590, t0 + 600] and
       [t0 + 600, t0 + 610] us and a signed excursion in the window. The
       channel bench's comment in the configuration states the mean taken.
     - Both slips as planted mutants of settle.tcl, caught (``make
       test``).
   * - E4
     - The logic fault was not planted.
     - serious
     - Planted as a patch to a copy of kpc_seq.sv that never clears the trip
       register.
     - signoff's faults check on rows seq_two_pulse and seq_bench.
   * - E5
     - channel_robustness was listed as a tool item.
     - minor
     - Reworded as unmet, with its attempts.
     - signoff/pending.
   * - E6
     - The measurements inside the benches (latch_offset, idac_lin, loop,
       stopclk, clkgen, comp_stress, powerup) have no known-answer test.
     - serious
     - Each measurement is an include file read by its bench and by test
       decks in tests/cases/ with known inputs, the worst value first and
       last, and a dropped or garbled input, which must be refused. The
       loop's phase margin is folded into [-180, 180).
     - tests/test_bench_measures.tcl with planted slips in
       tests/mutants_bench/, each with a factor of 2 and a swapped sign
       (``make test``).
   * - E7
     - The flow's violation count is the router's alone, and both timing
       corners read one nominal SPEF.
     - serious
     - The kit's KLayout DRC runs on the final GDS on one thread and its
       markers are added to the router's count, minimum-density rules left
       to the chip's fill. The slow corner is extracted with maximum and the
       fast with minimum RC, and the SDC gives CLK 1 us high.
     - Row flow_violations on the flow bench, which prints both parts.
   * - E8
     - This table called built items pending.
     - minor
     - R4, R5 and M4 name their benches and rows.
     - Sections 2 and 4.

7. Review of the second changes
===============================

The changes that answer section 6 were read once more by hand calculation and
one Icarus run.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - D1
     - A START edge inside the setup window can enter STIM with the trip
       clear missed, and a two-flop START synchroniser would move t0 by 20 us
       past the end of the channel record.
     - A second clear of trip_q from a registered copy of STIM (a flop
       output), no synchroniser.
     - Reset test case with the first clear forced to miss (row
       seq_two_pulse); the seq bench.
   * - D2
     - With OFF closing S_RECM, the reset test and three texts still
       expected RE open.
     - The test expects both switches closed in OFF, and the texts follow.
     - Row seq_reset_safe.
   * - D3
     - A compensation capacitor returned to WE moves the planted OTA fault and
       lets x follow every ND edge.
     - The return is switched with S_LIN (E2), and the fault is rebased onto
       the new netlist.
     - signoff's faults check on loop_pm; x between 0.049 and 2.99 V in the
       channel and compliance runs (the design notes, section 8).

8. Landing review of the model and the compensation return
==========================================================

The release with the Miller return was read against the specification with a
loop bench, loop mismatch runs, an Icarus bench of the sequencer with forced
captures, a Yosys synthesis, the project's own tests, planted slips on copies,
and the switches, loop and startup benches. The table gives each case, its fix
and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - START set two state bits (IDLE 000, PREP 101), so a START edge inside
       one flop's capture window but not the other's left CLAMP with no
       stimulus or STIM without its reference lead.
     - serious
     - One prep flop, set by IDLE and START, is the only flop that samples
       START. The state register enters STIM from it one period later, and it
       holds the trip register cleared through PREP. t0 keeps its place.
     - Seq bench case with START taken one edge late; row start_flops (flops
       of the synthesized netlist that START reaches, exactly one); the
       channel rows of CI.
   * - G2
     - hold_en taken from clamp_en stopped kpc_clkgen's delay line in SLEW,
       yet the seq bench passed, because the model's phases ignored HOLDEN;
       RE open in GAP and a one-flop reset release passed as well.
     - serious
     - The model's phases are gated by HOLDEN and CMPEN as kpc_clkgen's are,
       and the bench checks every sequencer output against the state table
       in every period of every mode, and the reset release edge.
     - Planted RTL slips in ``tests/mutants_rtl/`` (the three of this case,
       a second START flop and two mode slips), each caught by the seq bench
       in ``make test``.
   * - G3
     - A misspelt or garbled model parameter left the model on its default
       while the report printed the block figure.
     - moderate
     - The model prints every value that it used, and the model bench fails
       on a differing, unprinted, missing or warned value.
     - Tests of that check with a misspelt, a missing and a garbled
       parameter on the real model, and planted slips of it.
   * - G4
     - The ND fault moved no model figure in what signoff runs.
     - moderate
     - A model-only bench (block runs and the Icarus model, no transistor
       channel) at every corner, with a row on the model's slewing drive.
     - Row model_slew_drive; the ND fault caught on it by signoff's faults
       check at every corner.
   * - G5
     - Measurements inside the decks had no tests, two binding rows among
       them; max turned to min in the startup deck passed ``make test``.
     - serious
     - Every measurement that a row reads is in an include with known-answer
       cases and planted slips; comp_trip uses the tested latch search.
     - ``make test`` (bench measures and their slips).
   * - G6
     - The model's DC record echoed its input: the clamp offset came from the
       continuous clamp's operating point.
     - minor
     - The model takes the sampled clamp's settled held error from the loop
       bench at its corner, and the model bench prints the model's and the
       transistors' V_C at the end of its run side by side.
     - The model bench's printed figures.

The minor findings were handled as follows. The compensation-return comment
and the design notes now state the measured steps at the handover. The
channel and past-compliance runs were probed for the OTA's tail against x:
the drain-well junction of the input device stays reverse-biased (design
notes, section 9). Every bench that drives EN through the 1 kohm pad now
gives it the clkgen bench's 1 pF as well. The 40-sample held-error table is
read settled and rerun at the three corners with the Miller return.

9. Review of the offset calibration plan
========================================

The plan of the clamp's offset calibration was checked against the landed
design with a DC bench of the OTA at three corners and a transient of the
calibration configuration at tt and ff_hot. The plan was fixed as the table
gives. The calibration is not built yet, so none of these has a covering run.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Id
     - Failing case
     - Fix in the plan
     - To be covered by
   * - H1
     - Calibration after EN low or a lost clock runs on a charged electrode
       and discharges it through S_IDLE, so the trim ends up to 4.2 mV off
       or saturates.
     - Calibration after power-on only; S_RECM open during it; the trim
       survives EN low and a lost clock.
     - A calibration bench with V_C at 0, 0.65 V and 1.0 V that must give
       one code.
   * - H2
     - Calibration swallows the benches' START and moves t0, so the residual
       rows read an uncharged electrode and pass.
     - A READY output; a START seen during calibration is held and served
       after it; S_H driven by a calibration enable, not HOLDEN.
     - Rows delivered_pulse and its bench variants (built); a START during
       calibration in the seq bench.
   * - H3
     - Calibration in every channel-type run and a trim of one device a unit
       cost 10 to 29 and about 27 CPU minutes against the budget.
     - A CALEN strap that the channel benches hold low; one short
       calibration bench; one trim device a bit; the decision read at the
       CLK rise.
     - CI's measured time.
   * - H4
     - An inverter detector balances the clamp at its threshold, 0.04 to
       0.22 mV from the balance at VCM.
     - A small hv differential stage that compares the OTA output with VCM.
     - The calibration bench's pedestal.
