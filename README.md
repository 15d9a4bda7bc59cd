# kakpulseclamp

kakpulseclamp is a single-channel neural stimulator hard macro in IHP SG13G2 for the stimulation
front end of an implantable deep-brain neuromodulation chip. A 6-bit current DAC drives a
monophasic pulse into the working electrode (WE). The electrode is then recovered by active
pulse-clamp, the method of "On-Chip Active Pulse-Clamp Stimulation (APCS) for Rapid Recovery,
Charge-Balanced Neural Stimulation" (sections II and III). An hv NMOS pull-down discharges WE
toward ground in pulses, a comparison sampled while the pull-down is off hands over when the
double-layer voltage falls below the trip level, and a clamp amplifier then settles it. The main
figure is the residual electrode voltage 600 us after recovery starts.

## 1. Block diagram

```
            VDDH 3.3 V                                     VDD 1.2 V
               |                                               |
  IREF --> kpc_idac (63 hv PMOS units) ----+---- WE -----+   kpc_clkgen <-- CLK (100 kHz)
                                           |             |     |  phases, drive window,
  EN ----> kpc_bias (constant gm, VDD-good |  kpc_hvsw   |     |  missing-clock timer (RT CT)
           clear, VLCM)                    |  ND, S_LIN, |     v
                |                          |  S_H + C_H, |   kpc_seq (SystemVerilog,
                v                          |  S_IDLE,    |     d_cosim in ngspice) <-- START,
           kpc_ota (clamp, G = 3.2 mS) ----+  S_REG,     |         CODE, NSTIM, NGAP, NREC, MODE
                                           |  S_RECM ----+---- RE
                                           |             |
  VTH, VCM --> kpc_cref --> kpc_comp (2 x 500 fF, lv StrongARM, NAND latch; drawn) --> TRIP, BUSY
           every hv gate through its own kpc_ls (1.2 V to 3.3 V, cleared while VDD is low)
```

## 2. Results

The figures below come from `.ci/run` on a fresh clone of commit b1d7592 with an empty HOME
(2026-12-24), that is `signoff run` on `signoff/kpc_comp.toml` and on
`signoff/kakpulseclamp.toml`. Every block is simulated from its schematic except the sampled
comparator, which is drawn and simulated extracted (capacitance only) wherever a bench holds it:
the channel, latch_offset, comp_stress, idle, pulses, stopclk, enlow, powerup and shutdown
benches and the model bench's transistor run. Figures marked model come from the real-number
model, whose parameters the model bench and the model-only bench take from block runs at the same corner. The flow rows come from the
flow bench, which takes the sequencer through the sg13g2_stdcell flow; it puts the sequencer's
power at 0.403 uW (fast corner, 100 kHz). Samples are 40 fixed-seed mismatch draws at tt; the
ss_cold and ff_hot figures are in the datasheet. Rows marked as the project's own are not in the
specification. Both configurations end SIGNOFF PASS: `kpc_comp` alone (DRC clean, LVS match, its
offset row met, the layout fault caught) and the channel (48 of 48 rows met, the four faults
caught). The channel figures are those of the previous release to the last digit printed. The open items in `signoff/pending` are the project's own and are listed in section 5.

| row | limit | result | corners | status |
|---|---|---|---|---|
| residual_600us (channel.residual_600_mv) | at most 5 mV | 0.085 / 0.033 / 0.322 mV | tt / ss_cold / ff_hot | met, comparator extracted |
| residual_600us_tt | at most 5 mV | 0.085 mV | tt | met |
| residual_700us_1mv (stretch) | at most 1 mV | 0.085 mV | tt | met, comparator extracted |
| latch_offset_sigma | at most 3 mV | 0.93 mV (sigma of 40) | tt | met, extracted |
| latch_offset_sigma_stretch (stretch) | at most 1.5 mV | 0.93 mV | tt | met, extracted |
| ota_offset_sigma | at most 1.5 mV | 0.85 mV (sigma of 40) | tt | met |
| clamp_pole | 0 to 0.9 | 0.31 / 0.35 / 0.33 | tt / ss_cold / ff_hot | met |
| loop_pm | at least 60 deg | 85.4 / 88.0 / 82.7 deg | tt / ss_cold / ff_hot | met, Miller-compensated |
| idac_dnl | at most 0.5 LSB, every sample | 0.080 LSB (worst of 40) | tt | met |
| idac_inl | at most 0.5 LSB, every sample | 0.069 LSB (worst of 40) | tt | met |
| idac_fs_low / idac_fs_high | 598.5 to 661.5 uA over 0 to 2.2 V | 641.3 to 641.6 / 638.4 to 638.7 / 644.2 to 644.9 uA | tt / ss_cold / ff_hot | met |
| bias_startup | at most 20 us | 4.02 / 3.58 / 4.37 us | tt / ss_cold / ff_hot | met |
| power_recovery | at most 300 uW | 215.0 uW | tt | met, IDAC reference off in recovery |
| shutdown_current | at most 5 uA at 85 C | 0.38 / 0.24 / 0.76 uA | tt / ss_cold / ff_hot | met |
| model_agreement (model.t10_err_pct) | at most 10 % | 0.32 % (t10 101.80 us model, 101.47 us transistors) | tt | met, model against comparator extracted |
| seq_bench | 0 failed checks | 0 (55 kinds of check, every output against the state table in every MODE) | logic | met, model |
| seq_reset | 0 unknown outputs | 0 | logic | met |
| flow_violations | 0 violations | 0 (router 0, KLayout DRC 0) | flow | met; 9 minimum-density markers left to the chip's fill |
| flow_setup_slow / flow_hold_slow | at least 0 ns, 5 % derate | 69.3 / 0.091 ns | flow, slow, maximum RC | met |
| flow_setup_fast / flow_hold_fast | at least 0 ns, 5 % derate | 69.6 / 0.075 ns | flow, fast, minimum RC | met |
| comp_trip_offset (own, kpc_comp alone) | within 1 mV | -0.32 / -0.38 / +0.14 mV | tt / ss_cold / ff_hot | met, extracted |
| pre_pulse_level (own) | within 0.1 mV | -0.0000005 / -0.0000007 / 0.000015 mV | tt / ss_cold / ff_hot | met |
| kick_600us (own) | at most 5 mV | 0.13 / 0.12 / 0.39 mV | tt / ss_cold / ff_hot | met |
| idle_offset (own) | within 0.1 mV | 0.0003 / 0.0004 / 0.0004 mV | tt / ss_cold / ff_hot | met |
| second_pulse_trip (own) | at most 10 us | 0.0001 us (both pulses trip 21.5 us after t0) | tt | met |
| stopped_clock_charge (own) | at most 10 nC | 5.20 / 1.60 / 0 nC | tt, CLK low in SLEW / low in CLAMP / high in SLEW | met |
| stopped_clock_residual (own) | at most 5 mV | 0.83 / 0.03 / 0.28 mV | tt, the same three cases | met |
| en_low_residual (own) | at most 5 mV | 0.24 mV | tt, EN low 30 us after t0 | met |
| idac_first_period_0v / _2v2 (own) | 598.5 to 661.5 uA | 646.8 and 645.7 / 643.6 and 642.5 / 650.5 and 649.1 uA | tt / ss_cold / ff_hot | met |
| powerup_gate_drive (own) | at most 0.4 V | 0.33 / 0.39 / 0.28 V | tt / ss_cold / ff_hot at 0 C | met |
| powerup_charge (own) | within 10 pC | 0.013 / 0.008 / 0.022 pC | tt / ss_cold / ff_hot at 0 C | met |
| vdd_good_threshold (own) | at most 0.95 V | 0.606 to 0.788 V | 0 and 85 C, VDDH 2.97 and 3.63 V, each corner | met |
| clear_margin (own) | at least 50 mV | 94 to 192 mV | the same 12 runs | met |
| nd_on_resistance (own) | at most 100 ohm | 35.4 / 36.1 / 37.8 ohm | tt / ss_cold / ff_hot | met |
| clamp_gain (own) | 2 to 6.8 mS | 3.24 / 2.90 / 3.49 mS | tt / ss_cold / ff_hot | met |
| comp_thin_gate_stress (own) | margin to 1.32 V at least 0 | 188 / 263 / 54 mV | tt / ss_cold / ff_hot | met, extracted |
| phase_nonoverlap (own) | at least 20 ns | 62 / 91 / 38 ns | tt / ss_cold / ff_hot | met |
| missing_clock_timer (own) | 10 to 30 us, VDD 1.08 and 1.32 V | 18.7 / 27.8 to 27.9 / 11.0 to 11.1 us | tt / ss_cold / ff_hot | met |
| timer_quiet_running (own) | at most 10 % of VDD | 0.63 / 0.49 / 0.87 % | tt / ss_cold / ff_hot, VDD 1.08 and 1.32 V | met |
| seq_reset_safe, seq_two_pulse (own) | 0 failures | 0 / 0 | logic | met |
| start_flops (own) | exactly 1 | 1 (10 on the previous RTL) | flow, synthesized netlist | met |
| delivered_pulse (own) | within 10 % of CODE x 10 uA x NSTIM x 10 us / 60 nF | +1.82 / +1.37 / +2.30 % | tt / ss_cold / ff_hot | met, comparator extracted |
| delivered_pulse_pulses, _stopclk, _enlow (own) | within 10 % | +1.86 / +1.84 (three cases) / +1.84 % | tt | met |
| model_slew_drive (own) | at least 0.78 V | 0.797 / 0.795 / 0.797 V | tt / ss_cold / ff_hot | met, model; the ND fault gives 0.747 to 0.752 V |

The channel bench also prints the figures below. t0 is the end of the gap, and t10 is taken on the
double-layer voltage. The peak is the largest excursion of WE - RE from its pre-pulse value in the
period that ends 600 us after t0, from the short kick at every S_LIN closure; its 1 us moving mean
is the kick row above, and the quiet time is when that mean stays within 1 mV. Recovery power is
judged at tt only; it reads 154.4 uW at ss_cold and 332.8 uW at ff_hot. The clamp OTA's node x
stays between 0.049 and 2.24 V over the three corners.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_trip_us (t0 to TRIP) | 91.5 | 91.7 | 91.3 |
| t10_us (V_C within 10 mV) | 101.5 | 88.2 | 113.3 |
| peak_600_mv | 42.8 | 32.6 | 53.7 |
| quiet_1mv_us | 180.2 | 130.3 | 180.3 |

The model bench (tt, same run) also gives passive recharge on the same load beside active
recovery: from t0 to 20 mV, 10 mV and 1 mV the model takes 84.6, 101.8 and 136.8 us active and
432.0, 517.5 and 801.7 us passive. The model's clamp offset is the sampled clamp's settled held
error from the loop bench at the same corner (0.0087 mV at tt); over 500 bench pulses the
electrode's DC level is 0.0077 mV after the last pulse, and no level of the record exceeds that.
At the end of the model bench's run (t0 + 150 us) the model leaves V_C at -0.390 mV and the
transistors at -0.494 mV. `make modes` ran the same pulse on transistors at tt in recovery mode
01 (clamp from t0: t10 157.3 us, 0.085 mV at 600 us) and 10 (passive: t10 518.5 us, V_C
5.17 mV at 600 us); the datasheet (section 5) gives the run and the table.

The CI run of commit b1d7592 on a fresh clone with an empty HOME, with nothing else running on
this machine's 8 cores, took 40.1 minutes of wall time and 210.7 CPU minutes (user plus system
time of `/usr/bin/time bash .ci/run`), over the aims of 30 minutes and 150 CPU minutes; this is
listed under `channel_run_time` in `signoff/pending`. Its three channel runs took 30.0 to 30.6
minutes each, where those of the CI run of commit 644cbc0 (27.2 minutes and 143.1 CPU minutes)
took about 20. The cause was not isolated: the loop bench alone still takes 13.9 CPU seconds on
this machine, as it did then, and the pulses and enlow benches took about 45 % longer in CI than
in single runs of the same sources. The model-only bench and the ND fault,
which now reruns it at three corners, add about 14 CPU minutes. A 2-core machine would need
about 110 minutes of wall time, close to CI's 120-minute limit.

The CI run of commit 1188fc5, whose sources differ from those of commit b1d7592 in documents
only, ran the same way on 2026-12-25 with nothing else started on the machine. It took 67.5
minutes of wall time and 357.8 CPU minutes, with its three channel runs at 50.3 to 51.3 minutes
each against their 100-minute time-out and the pulses run at 20.9 minutes against 60, and it
ended SIGNOFF PASS for both configurations. The same sources thus ran 1.7 times slower than the
day before. At that speed a 2-core machine would need at least 179 minutes (the CPU time over
two cores), past CI's 120-minute limit.

`make channel` in a fresh clone of commit eac9f5d took 32.5 minutes of wall time and 31.6 CPU
minutes, with six to eight other simulations on the machine, and drew its plot.

The channel runs used to stop with "timestep too small" at some CLK edges and at other solver
settings. The design notes (sections 3.1 and 3.2) trace the CLK-edge stops to the benches'
repeating PULSE clock, whose end-of-rise breakpoint ngspice lost at some periods: one time step
then spanned the edge, and a Newton iterate of the kit's PSP103 model, which has no voltage
limiting, turned to nan. The benches now take CLK from an explicit PWL source, and every
channel-type bench and the past-compliance case (`make compliance`) complete at the reference
settings. At reltol 1e-3 the channel still stops where ND's drive window opens (section 3.4), and
one of three channel mismatch samples stopped at a CLK edge.

![Differential electrode voltage at the three corners](doc/channel_corners.png)

The plot was drawn by `make doc-plots` (`scripts/plot_doc.tcl`) from the channel records of that
CI run (schematic blocks, comparator extracted); `make channel` draws its own under `build/`, with
the same 1 us trailing mean in its recovery panel.

## 3. Use

Tools: `signoff` is needed to judge the design. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. The benches run in ngspice 45 with the IHP SG13G2 models in
`$PDK_ROOT/ihp-sg13g2`, the sequencer is compiled by Verilator through ngspice's `vlnggen`, the
reset test, the self-checking sequencer bench and the real-number model run in Icarus Verilog,
the comparator is drawn by Magic with the kit's device
generators and plotted by KLayout, the sequencer goes through OpenROAD-flow-scripts
(`$FLOW_HOME`) with Yosys and OpenROAD and is checked by the kit's KLayout DRC, and the scripts
need Tcl 8.6, gnuplot and patch. `PDK_ROOT` and `FLOW_HOME` must be set in the environment;
`.ci/run` and the flow script stop with a message when either is missing.

The main job runs the whole channel at the typical corner, plots the differential electrode
voltage to `build/channel_tt.png` and lists any row that missed. It fails when the transient
failed, when the settling script fails on its record (its rows are then not measured) and when
signoff fails with no row missed:

    make channel

The tests that CI runs (the known-answer tests of the settling script, of the model bench's
measures and of every bench's own measurement in `benches/*_measure.inc`, each with its planted
slips, the sequencer reset and pulse test, the planted slips of the sequencer RTL in
`tests/mutants_rtl/`, each of which the self-checking bench must catch, `signoff run` on
`signoff/kpc_comp.toml` and on `signoff/kakpulseclamp.toml`, which also runs the self-checking
sequencer bench around the model, the model bench and the model-only bench at every corner,
followed by the open items) are:

    make check

Longer runs stay outside CI and are recorded in `doc/design_notes.rst`: `make crossings` (each
block's shortest bench at the crossings of the ranges), `make crossings-channel` (the channel at
the two crossings where its clamp is slowest and fastest), `make mismatch` (the 40-sample rows at
ss_cold and ff_hot), `make mismatch-residual` (the loop bench's held error over 40 samples at
each corner and three mismatch samples of the channel at tt), `make modes` (the channel in
recovery modes 01 and 10 at tt), `make compliance` (one pulse
past the 2.2 V compliance), and `make clock-range` (the clkgen bench at both ends of the CLK range
that the datasheet states). `make seq` runs the sequencer's Icarus benches alone, and
`make doc-plots RUN=<signoff output folder>` draws the datasheet's plots from a signoff run.

## 4. Files

The table below lists where each part lives.

| path | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit for each block, and `kpc_channel.spice`, which wires them |
| `rtl/` | `kpc_seq.sv`, the sequencer, and its wrapper for d_cosim, whose input vectors are at most 32 bits wide |
| `model/` | the real-number SystemVerilog model of channel and electrode (`kpc_model.sv` with its phase and electrode modules), which runs `rtl/kpc_seq.sv` itself, and its bench top |
| `benches/` | plain ngspice decks, one for each bench or block run of the model bench, the measurement of each bench as an include (`*_measure.inc`), `channel_setup.inc` shared by the whole-channel decks, and the crossing and mismatch configurations |
| `layout/` | `kpc_comp.tcl`, the Magic script that draws the comparator, and its plot script |
| `flow/` | the sequencer's configuration and constraints for the sg13g2_stdcell flow |
| `scripts/` | `settle.tcl` (settling figures of the channel run), `model.tcl` and `model_measure.tcl` (the model bench and its measures), `plot_channel.tcl`, `plot_doc.tcl` (the datasheet's plots), `clock_pwl.tcl` (writes `benches/clock_pwl.inc`, the channel benches' CLK source) and `flow.tcl` (the sequencer through the flow, the kit's DRC of its GDS, then its slack at slow and fast) |
| `tests/` | tests of the measurement scripts and include files with their case decks (`tests/cases/`) and planted slips, the sequencer's reset test and its self-checking bench around the model (`tests/rtl/`), and the planted faults |
| `signoff/` | the two configurations, the copy of the locked limits, and `pending`, the open items |
| `doc/` | datasheet, design review table, design notes, the changes from the 180 nm design and plots |

## 5. Open items

Every row that is not met and every part of the specification that is not built yet is listed in
`signoff/pending` with its reason. CI prints that list after `signoff run`. In this release they
are:

- `channel_run_time`: a channel run takes 20 to 35 CPU minutes against the 12-minute target; CI
  took 40.1 minutes and 210.7 CPU minutes on commit b1d7592 and 67.5 minutes and 357.8 CPU
  minutes on the same sources a day later (commit 1188fc5), over its aims of 30 minutes and
  150 CPU minutes; six attempts are recorded.
- `channel_robustness`: at reltol 1e-3 the channel stops where ND's drive window opens, one of
  three channel mismatch samples stopped at a CLK edge at the reference settings, and the
  single-output level shifters and 1 pF on the EN pad tried in this release each stopped the
  channel at a CLK edge at one corner, so neither was kept.
- `crossing_clkgen`: the clkgen bench stops at one crossing outside CI (ff with wcs passives,
  85 C, VDD 1.32 V).
