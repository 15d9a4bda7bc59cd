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
           kpc_ota (clamp, G = 3.2 mS) ----+  S_REG,     |         CODE, NSTIM, NGAP, NREC
                                           |  S_RECM ----+---- RE
                                           |             |
  VTH, VCM --> kpc_cref --> kpc_comp (2 x 500 fF, lv StrongARM, NAND latch; drawn) --> TRIP, BUSY
           every hv gate through its own kpc_ls (1.2 V to 3.3 V, cleared while VDD is low)
```

## 2. Results

The figures below come from `signoff run signoff/kakpulseclamp.toml` in a fresh clone of
commit 7a36aad with an empty HOME (`.ci/run`, 2026-12-23). Every one is from the schematic: the
comparator is not drawn yet, so no figure is from an extracted layout, and the real-number model is
not built yet, so none is from the model. Samples are 40 fixed-seed mismatch draws at tt. Rows
marked as the project's own are not in the specification.

| row | limit | result | corners | status |
|---|---|---|---|---|
| residual_600us (channel.residual_600_mv) | at most 5 mV | 0.042 / 0.050 / 0.199 mV | tt / ss_cold / ff_hot | met |
| residual_600us_tt | at most 5 mV | 0.042 mV | tt | met |
| residual_700us_1mv (stretch) | at most 1 mV | 0.042 mV | tt | met, schematic comparator |
| latch_offset_sigma | at most 3 mV | 1.99 mV (sigma of 40) | tt | met |
| latch_offset_sigma_stretch (stretch) | at most 1.5 mV | 1.99 mV | tt | missed |
| ota_offset_sigma | at most 1.5 mV | 0.86 mV (sigma of 40) | tt | met |
| clamp_pole | 0 to 0.9 | 0.25 / 0.08 / 0.49 | tt / ss_cold / ff_hot | met |
| loop_pm | at least 60 deg | 80.2 / 77.7 / 85.4 deg | tt / ss_cold / ff_hot | met |
| idac_dnl | at most 0.5 LSB, every sample | 0.109 LSB (worst of 40) | tt | met |
| idac_inl | at most 0.5 LSB, every sample | 0.082 LSB (worst of 40) | tt | met |
| idac_fs_low / idac_fs_high | 598.5 to 661.5 uA over 0 to 2.2 V | 641.3 to 641.6 / 638.4 to 638.7 / 644.2 to 644.9 uA | tt / ss_cold / ff_hot | met |
| bias_startup | at most 20 us | 3.96 / 3.54 / 4.26 us | tt / ss_cold / ff_hot | met |
| power_recovery | at most 300 uW | 338 uW | tt | **unmet**, listed |
| shutdown_current | at most 5 uA at 85 C | 0.30 / 0.19 / 0.62 uA | tt / ss_cold / ff_hot | met |
| seq_reset | 0 unknown outputs | 0 | logic | met |
| model_agreement, seq_bench, flow rows | | not built | | listed |
| pre_pulse_level (own) | within 0.1 mV | 0.000015 / -0.000005 / 0.0048 mV | tt / ss_cold / ff_hot | met |
| clamp_gain (own) | 2 to 6.8 mS | 3.40 / 4.02 / 2.50 mS | tt / ss_cold / ff_hot | met |
| comp_thin_gate_stress (own) | margin at least 0 | 181 / 129 / 184 mV | tt / ss_cold / ff_hot | met |
| phase_nonoverlap (own) | at least 20 ns | 61 / 91 / 36 ns | tt / ss_cold / ff_hot | met |
| missing_clock_timer (own) | 10 to 30 us | 17.3 / 22.7 / 11.4 us | tt / ss_cold / ff_hot | met |
| seq_reset_safe (own) | 0 failures | 0 | logic | met |

The channel bench also prints the figures below at tt. t0 is the end of the gap, and t10 is taken on
the double-layer voltage. The peak is the largest excursion of WE - RE from its pre-pulse value in
the period that ends 600 us after t0. It comes from the short kick at every S_LIN closure, while the
mean over that period is the residual above.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_trip_us (t0 to TRIP) | 91.5 | 91.6 | 91.3 |
| t10_us (V_C within 10 mV) | 101.9 | 88.0 | 109.0 |
| peak_600_mv | 44.3 | 34.5 | 53.5 |

One channel transient (1265 us, tt, one ngspice thread) took 30 minutes of wall time in that run,
with the three corners running together on 8 cores. The target is 12 minutes, so the figure stands
in `signoff/pending`.

![Differential electrode voltage at tt](doc/channel_tt.png)

The plot was drawn by `scripts/plot_channel.tcl` from the tt channel run of that CI run (schematic), and `make channel` draws it again.

## 3. Use

Tools: `signoff` is needed to judge the design. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. The benches run in ngspice 45 with the IHP SG13G2 models in
`$PDK_ROOT/ihp-sg13g2`, the sequencer is compiled by Verilator through ngspice's `vlnggen`, the
reset test runs in Icarus Verilog, the comparator is drawn by Magic with the kit's device
generators and plotted by KLayout, and the scripts need Tcl 8.6, gnuplot and patch.

The main job runs the whole channel at the typical corner, plots the differential electrode
voltage to `build/channel_tt.png` and lists any row that missed. It fails only when the
transient itself failed:

    make channel

The tests that CI runs (the measurement-script tests and their planted slips, the sequencer
reset and two-pulse test, `signoff run` on `signoff/kpc_comp.toml` and on
`signoff/kakpulseclamp.toml`, followed by the open items) are:

    make check

Longer runs stay outside CI and are recorded in `doc/design_notes.rst`: `make crossings` (each
block's shortest bench at the crossings of the ranges), `make mismatch` (the 40-sample rows at
ss_cold and ff_hot) and `make compliance` (one pulse past the 2.2 V compliance).

## 4. Files

The table below lists where each part lives.

| path | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit for each block, and `kpc_channel.spice`, which wires them |
| `rtl/` | `kpc_seq.sv`, the sequencer, and its one-vector wrapper for d_cosim |
| `benches/` | plain ngspice decks, one for each bench, `channel_setup.inc` shared by the whole-channel decks, and the crossing corners |
| `layout/` | `kpc_comp.tcl`, the Magic script that draws the comparator, and its plot script |
| `scripts/` | `settle.tcl` (settling figures of the channel run) and `plot_channel.tcl` |
| `tests/` | tests of the measurement script and its planted slips, the sequencer test and the planted faults |
| `signoff/` | the two configurations, the copy of the locked limits, and `pending`, the open items |
| `doc/` | datasheet, design review table, design notes, the changes from the 180 nm design and plots |

## 5. Open items

Every row that is not met and every part of the specification that is not built yet is listed in
`signoff/pending` with its reason. CI prints that list after `signoff run`.
