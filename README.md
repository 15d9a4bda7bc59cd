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
  EN ----> kpc_bias (constant gm, VDD-good |  kpc_hvsw   |     |  missing-clock timer
           clear, VLCM)                    |  ND, S_LIN, |     v
                |                          |  S_H + C_H  |   kpc_seq (SystemVerilog,
                v                          |  S_REG,     |     d_cosim in ngspice) <-- START,
           kpc_ota (clamp, G = 3.4 mS) ----+  S_RECM ----+---- RE         CODE, NSTIM, NGAP, NREC
                                           |             |     |
           kpc_comp (2 x 500 fF, lv StrongARM, SR latch) --> TRIP, BUSY
           every hv gate through its own kpc_ls (1.2 V to 3.3 V, cleared while VDD is low)
```

## 2. Results

RESULTS_TABLE

## 3. Use

Tools: `signoff` is needed to judge the design. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. The benches run in ngspice 45 with the IHP SG13G2 models in
`$PDK_ROOT/ihp-sg13g2`, the sequencer is compiled by Verilator through ngspice's `vlnggen`, the
reset test runs in Icarus Verilog, and the scripts need Tcl 8.6 and gnuplot.

The main job runs the whole channel at the typical corner and plots the differential electrode
voltage to `doc/channel_tt.png`:

    make channel

The tests that CI runs (the measurement-script tests, the sequencer reset test, and
`signoff run` on `signoff/kakpulseclamp.toml`, followed by the open items) are:

    make check

## 4. Files

The table below lists where each part lives.

| path | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit for each block, and `kpc_channel.spice`, which wires them |
| `rtl/` | `kpc_seq.sv`, the sequencer, and its one-vector wrapper for d_cosim |
| `benches/` | plain ngspice decks, one for each bench of `signoff/kakpulseclamp.toml` |
| `scripts/` | `settle.tcl` (settling figures of the channel run) and `plot_channel.tcl` |
| `tests/` | tests of the measurement script, the sequencer reset test and the planted faults |
| `signoff/` | the configuration, the copy of the locked limits, and `pending`, the open items |
| `doc/` | datasheet, design review table, design notes and the changes from the 180 nm design |

## 5. Open items

Every row that is not met and every part of the specification that is not built yet is listed in
`signoff/pending` with its reason. CI prints that list after `signoff run`.
