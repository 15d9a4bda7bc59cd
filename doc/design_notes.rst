==============================
kakpulseclamp design notes
==============================

Each entry records a failure met while designing, with its cause and the fix.
Entries name the block and the run that showed the failure.

1. Blocks
=========

1.1 kpc_idac
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The idac_lin bench read 64 LSB of DNL.
     - In a ``.control`` ``let``, ``<`` is taken as input redirection, so the
       thermometer cells never turned on.
     - Every comparison in the bench uses ``lt`` and ``gt``.
   * - signoff refused the idac_lin bench at named corners, so its
       40-sample rows ran at tt only.
     - The bench drove the cells' switch gates from ideal 3.3 V sources and
       never used VDD.
     - The bench drives them through kpc_ls from 1.2 V inputs, as the
       channel does. The mismatch draws change with the added devices: the
       worst DNL of 40 samples is 0.080, 0.083 and 0.072 LSB at tt, ss_cold
       and ff_hot, and the worst INL 0.069, 0.071 and 0.063 LSB.
   * - ngspice refused ``sum`` and a two-argument ``min`` in the bench.
     - Neither is a vector function of ngspice's control language.
     - Replaced by ``mean`` times ``length`` and by ``if`` chains.
   * - The units sat at 0.31 V source-drain, below their knee, so full scale
       fell early with output voltage.
     - The rppd resistor that sets the cascode gate (25 kohm) was too small.
     - Raised to about 41 kohm (l = 80 um). The units now sit at 0.42 to
       0.45 V, and full scale at ss_cold holds within 1 % up to 2.53 V.

1.2 kpc_ota
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The output degeneration of the plan could not sink the current that a
       +20 mV error asks for.
     - A 12.4 kohm source resistor and the device's Vdsat need about 0.84 V at
       the drain, and WE sits at 0.825 V (DC sweep at tt, ss_cold, ff_hot).
     - G is set in the first stage: a resistive rppd load from x to the mirror
       diode node gives A1 of about 23 dB, and the output NMOS source is at
       VSS.
   * - IBN went to -5 V in the bias bench.
     - The enable switch in the bias stack was an hv PMOS whose body effect
       kept it nearly off.
     - Replaced by an hv NMOS gated by ENH.
   * - G fell to 1.86 mS at ff_hot.
     - The gain resistor was rhigh, whose corner spread is large.
     - rppd, then trimmed, gives 2.5 to 4.0 mS over the corners.
   * - The sampled clamp started with about 60 uA of sink at a 3.7 mV error.
     - A 68u/10u output NMOS in triode (OUT falls to VSS while S_LIN is open)
       returned its gate-drain charge to x at every S_LIN closure.
     - Output NMOS shrunk to 14u/2u. Systematic offset is now 0.46 mV at
       worst (ff_hot).
   * - Phase margin fell to 57 degrees at ff_hot after that shrink.
     - x lost about 2 pF, so the crossing rose toward the S_H and C_H pole.
     - A 1.35 pF compensation capacitor from x to VSS.
   * - The sampled clamp overshot at ss_cold with 2.4 pF of compensation, and
       went 20, -2.9, -6.3 mV with the capacitor returned to OUT.
     - A slow x lags the held error; OUT is disconnected between drive
       windows, so a Miller capacitor to OUT kicks x at every closure.
     - 1.35 pF returned to VSS. This departs from the Miller compensation of
       the specification's text, for the reason given.
   * - The loop bench's operating point failed at ss_cold with VDDH at 3.63 V.
     - V_H of the sampled copy floated.
     - S_H is closed from t = 0 in that bench.
   * - The loop and ota_offset benches read G, pole and phase margin with an
       ideal 10 uA bias. At ff_hot the first cut gave a pole of 0.18 and
       71.8 degrees on the bias of kpc_bias, against 0.49 and 85.4 degrees
       printed.
     - kpc_bias delivers 9.1 to 16.1 uA over the corners, not 10 uA.
     - Each OTA in those benches is biased by its own kpc_bias.
   * - 2.3 mV of systematic offset after the power cut.
     - Halving the bias stack and cutting the class-A source to 14 units moved
       the balance of XMN5 against the source.
     - XMN5 resized to 14.35 mirror-load units (11.48 um).
   * - Parking the output at the diode level between drive windows (a switch
       from x to OUT) made the kick worse in the loop bench at tt: 139 mV
       against 39 mV, with the held error 0.30 mV against 0.10 mV.
     - OUT parked 155 mV above WE, and the closure dumped that step into the
       load.
     - Not adopted. The output still rests at a rail while S_LIN is open.

1.3 kpc_comp
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - 7.15 mV of systematic offset.
     - LATCH kicks both top plates by about 0.13 V, and the bottom plates
       recovered through 1 kohm (VTH) on one side and 10 ohm (VCM) on the
       other.
     - Equal RC filters (50 kohm rhigh, 2 pF) on VTH and VCM inside the block.
       The offset fell to about 0.5 mV.
   * - The trip point moved by 0.5 mV with the time step.
     - The NOR SR latch loaded the two StrongARM outputs by its own state,
       and the operating point left it metastable (0.635 V). The first cut
       blamed reltol = 1e-4.
     - An inverter on each output and a NAND latch. 0.5 and 5 ns steps then
       give the same trip point (0.56 mV at ff_hot).
   * - A top plate was kicked to 1.59 V when the sampling switches closed on a
       far electrode.
     - Short sampling switches coupled the electrode step into the plate.
     - L = 4 um sampling switches and a PMOS clamp on each top plate bring it
       to 1.06 V at tt.
   * - The input-pair drains dipped to -0.31 V when LATCH rose.
     - The pair drew its channel charge from the precharged drains.
     - Precharge is released about 0.3 ns after the tail turns on.
   * - The outputs dipped to -0.12 V at the start of precharge, putting 1.51 V
       on lv PMOS at ff_hot.
     - The falling output coupled through the latch gates.
     - An NMOS equaliser joins the outputs during precharge.
   * - Latch offset sigma 3.11 to 3.35 mV at ff_hot (40 and 20 samples).
       Runs with mismatch on one device group at a time gave, at ff_hot,
       2.57 mV from the latch NMOS, 1.12 mV from the input pair, 1.02 mV from
       S_2 and 1.00 mV from the latch PMOS.
     - The input pair integrated for about 3 ns in strong inversion, so the
       1 um^2 latch NMOS dominated, and the LATCH kick on the top plates
       recovered through mismatched S_2 switches.
     - A weak tail (1u/0.5u) gives about 10 ns of weak-inversion integration,
       and the latch devices are larger. Sigma is now 0.93 / 0.87 / 1.38 mV
       at tt / ss_cold / ff_hot, extracted. The decision at 1 mV takes 14,
       23 and 12 ns.
   * - S_2 at 4 um gave 1.55 mV at ff_hot but a thin-gate stress margin of
       -145 mV.
     - The bottom plates stepped faster than the top-plate clamps follow.
     - S_2 stays at 0.5 um.
   * - The first extracted layout had 1.36 mV (tt) and 2.37 mV (ff_hot) of
       systematic offset.
     - The tpa track ran beside outa, and the latb trunk beside the tpb
       trunk.
     - Mirrored track neighbours for each side and top-plate trunks over the
       dummies: -0.32 / -0.38 / +0.14 mV.
   * - The layout script's devices lost their labels.
     - A Tcl procedure named ``label`` hid Magic's command, which the
       generators call.
     - Renamed to ``pinlabel``.
   * - latch_offset took 41 CPU seconds a sample.
     - Twelve 1.4 us transients at a 0.5 ns step.
     - Edges start at 100 ns, 10 ns maximum step, a search on decision times
       in five or six runs: 7 CPU seconds a sample, within 0.024 mV of the
       old bench.

1.4 kpc_bias and kpc_clkgen
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - CLRH stayed high with VDD at 1.2 V, and VDDH drew 112 uA.
     - The pull-up of the VDD-good detector was stronger than its VDD-gated
       NMOS, so the node sat mid-rail and the inverters after it conducted.
     - A 0.3u/4u NMOS against a 0.15u/60u PMOS. VDD good is now seen between
       0.71 and 0.93 V over the crossings, with 0.25 uA of static current.
   * - The bias core ran at 25 uA.
     - The first source resistor was sized from a hand estimate of k'.
     - rppd length raised from 42 to 67 um: 11.5 uA at tt, 9.1 uA at ss_cold,
       16.1 uA at ff_hot.
   * - Recovery power 338 uW at tt against 300 uW.
     - Both core branches took 76 uW and the OTA 218 uW.
     - Core halved (rppd 103 um, 5.7 uA at tt), OTA diode stack halved with
       it, class-A source cut to 14 units (40 uA at tt, 32 uA at ss_cold).
   * - The start-up pull-up (0.3u/20u) drew about 1.2 uA once the core ran.
     - A single short device on ENHB.
     - Four 0.3u/10u devices in series.
   * - With XMG2 made drawable (0.3 um), VDD good came at 1.003 V at ss, 0 C
       and VDDH 3.63 V, above the 0.937 V at which a level shifter with a
       high input flips against the clear. The 0.15 um device released late
       at ff and 0 C as well.
     - The 4 um NMOS of the detector tracked the shifter's 0.45 um pull-down
       poorly over temperature.
     - A 0.45u/1u NMOS against eight 0.3u/10u PMOS in series. VDD good is
       seen at 0.61 to 0.79 V over the crossings, at least 94 mV below the
       shifter's flip.
   * - During a VDDH-first ramp the clear dropped while VDDH passed about
       1.1 V, and shifter outputs reached 0.76 V at VDDH = 1 V (tt, 0 C).
     - The detector's weak pull-up let vgd lag the ramp.
     - MIM capacitors from vgd and from CLRH to VDDH hold the clear during
       the ramp. The highest switch gate voltage is now 0.36 V.
   * - The first RC timer fired at 9.66 us at ff_hot with VDD at 1.08 V.
     - rhigh and cap_cmim spread R C by 2.5 to 1 over the corners
       (rhigh -2300 ppm/K, 1020 to 1700 ohm/sq), so 15 us at tt puts
       ff_hot under 10 us.
     - RT lengthened to 111 um. The timer is centred at 18.5 us at tt and
       spans 10.96 to 27.38 us over the corners and both ends of VDD.
   * - A 0.3 um recharge PMOS left CT at 77 % of VDD at ff_hot, and the timer
       fell to 9.0 us.
     - The recharge lasts one delay tap, which is shortest at ff_hot.
     - The recharge PMOS stays at 2 um (100 % recharge at every corner).
   * - The timer's recharge pulse came from an XOR of CLK and its first
       delay tap: 50 ns long, shortest at ff_hot, and a gate that switched at
       both ends of the pulse on every edge in every state.
     - One capacitor was recharged at each edge by an edge detector.
     - Two RC timers, TA charged to VDD while CLK is high and TB while it is
       low, each running down through its own RT in the other phase; a NAND
       of the two gives CLKLOST. Each is recharged over a whole phase (99.99
       % at tt), no gate sees CLK against a delayed copy, and both PMOS are
       off with EN low. Half the capacitor and twice the resistor bends each
       keep the area and the time: 18.7 us at tt with VDD at 1.08 or 1.32 V.

1.5 Settling measurement
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - settle.tcl read ``Inf``, ``1e999`` and ``0x10`` as data.
     - Tcl's number parser takes them as numbers.
     - Such words are refused by their characters and by an overflow check.
   * - Ten slips planted in a copy of settle.tcl passed its 20 tests, and a
       nan output stopped the suite.
     - The tests had no case with the larger excursion on the positive side,
       no truncated or backwards record, and ``near`` accepted nan.
     - 52 tests with known answers; ``tests/mutants.tcl`` applies 20 planted
       slips to copies and each must fail the suite.

2. Channel
==========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every sequencer output read 0 in the first d_cosim run.
     - d_cosim maps the first node of each list to the vector's most
       significant bit.
     - The channel lists each vector from its most significant bit down.
   * - The channel's operating point failed with NaN on every node.
     - The hold capacitor, the comparator's plates and the disconnected OTA
       output have no DC path.
     - The benches that hold the whole channel set a 1 Tohm shunt on every
       node (``rshunt``), which leaks C_H with a 5 s time constant.
   * - START at the 30 us clock edge was never seen.
     - The reset synchroniser releases on the second clock edge after reset
       ends, which was that same edge.
     - The bench raises START for the 50 us edge.
   * - The missing-clock flag was high while the clock ran.
     - Two inverters after the timer capacitor gave the timer's polarity.
     - One inverter and a buffer.
   * - The first channel runs took 1 ns steps throughout.
     - ngspice caps the step at the print step when no maximum is given.
     - Every transient gives its own maximum step.
   * - The channel run stopped with a 6e-19 s time step, first at clock
       edges during the pulse and then, once that was mended, where the drive
       window opens or LATCH rises in recovery ("trouble with node vcm" or
       "vth"). The pulse phase ran through when the IDAC drove a fixed source
       instead of WE.
     - Not isolated. Trapezoidal integration, a looser relative tolerance,
       more Newton iterations, a larger gmin, a stronger shunt, KLU, slower
       clock edges and an offset clock each still stopped somewhere.
     - Three changes together let the runs through: 0.1 fF on every node
       (``cshunt=1e-16``, far below the wire loads), a 10 ns output delay on
       d_cosim with 5 ns bridge edges (standing for the flops and their
       buffers), and ngspice's own truncation tolerance for XSPICE (trtol 1).
       An override to trtol 7 halved the time points but stopped at ff_hot.
   * - Every pulse after the first went from GAP to CLAMP without slewing,
       and TRIP stayed high through IDLE (two-pulse Icarus case).
     - trip_q was cleared only by a strobe outside recovery, but the strobe
       runs only in SLEW.
     - trip_q is cleared from the CLK domain for the first period of STIM.
   * - A floating WE collects the off cells' leakage (1.7 nA at ff_hot) and
       drifts toward 35 mV in IDLE, which the next recovery does not return
       to.
     - Nothing held WE in IDLE.
     - S_IDLE (WE to VCM) closed in IDLE and OFF, decoded from the sequencer
       state and not gated by kpc_clkgen.
   * - ``make channel`` ran 48 minutes and stopped before plotting.
     - ``signoff sim`` exits non-zero on a missed row.
     - The target plots whenever ngspice finished, lists the missed rows and
       fails only when the run failed.
   * - At ff_hot the sequencer never left reset and no pulse was given.
     - The missing-clock timer tripped in about 7 us, inside the 9 us low
       phase of CLK, because the constant-gm current is 1.4 times typical at
       ff_hot and the capacitor is 10 % low.
     - The timer sink was cut to about 1/45 of the core current, so the timer
       trips near 17 us at tt and 12 us at ff_hot.


3. Channel run robustness and run time
======================================

The first-cut channel transient at tt took 25.4 CPU minutes for 1265 us
(124,608 time points). About 476 points fall in each 10 us period of STIM and
GAP, almost all in the first nanosecond after each CLK edge, where the kit
cells switch at steps of 5 ps, and about 1300 in each recovery period. Newton
takes about seven iterations a point, and device evaluation is 86 % of the
time. In an 80 us trial the 16 level shifters took 43 % of the evaluation time
and the IDAC 22 %.

Runs with short phase lengths (NSTIM 10, NGAP 5, NREC 20, 360 us) stopped with
"timestep too small" on every netlist tried, including the first-cut netlist
whose own sequence completes. The stops fall on switching events: CLK edges in
STIM and recovery, the opening of the drive window in SLEW (before the ND gate
moves, while its level shifter flips), and the IDAC cells switching at the
start and end of STIM. The reported node is usually vcm, the first node that
is not held by a source. The table lists the trials, each run once at tt on
one thread with the time at which it stopped. A change moves the stop to
another event rather than removing it, so none of them is a fix.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Trial (short sequence unless named)
     - Stop
     - Conclusion
   * - First-cut netlist (commit 5834b88)
     - 270.000 us, CLK edge
     - fragility predates this release
   * - Present netlist, reference settings
     - 230.001 us
     -
   * - 100 nF decoupling on VCM; with trapezoidal method; with reltol 1e-3
     - 270.0, 201.57 (node vcm), 201.57 us
     - decoupling does not help
   * - d_cosim delay 50 ns; bridge input delay 5 ns; CLK edges off round
       times; no cshunt
     - 150.06, 231.57, 251.57 (vcm), 290.0 us
     -
   * - Sequencer replaced by PWL sources (no XSPICE at all)
     - 201.57 us, node vcm
     - not caused by d_cosim or the bridges
   * - Without the comparator; without S_IDLE; without S_LIN; 1 pF on the
       tissue nodes
     - 271.57, 221.55, 130.00, 291.59 us
     -
   * - Without the IDAC, the OTA and the comparator together
     - completes
     - needs the IDAC, or the OTA and the comparator
   * - Without the IDAC and the OTA; without the IDAC and the comparator
     - completes; completes
     -
   * - Without the OTA and the comparator (IDAC present)
     - 211.57 us
     -
   * - Without kpc_clkgen (no drive window, no sampling)
     - completes
     -
   * - All rhigh and rppd as ideal resistors; all cap_cmim as ideal
       capacitors; rshunt 1e9
     - 201.51, 231.56, 130.00 us
     - not the kit's resistor or capacitor models
   * - itl4 100; gmin 1e-10; abstol 1e-10; abstol 1e-9 with vntol 1e-5;
       pivrel 1e-2; KLU; maxord 1
     - 50.02 to 331.55 us
     - looser tolerances move the stop
   * - Maximum step 50, 20, 10 and 5 ns
     - 50.02 to 321.59 us
     -
   * - xtrtol 7 (the trtol that ngspice uses without XSPICE)
     - 261.59 us
     - about twice as fast a simulated microsecond
   * - S_IDLE and the IDAC cells switched 20 ns after S_RECM and S_REG
       (break-before-make)
     - 150.02 us (end of STIM)
     - removes the stop at the start of STIM only
   * - Whole channel bench (NSTIM 30), present netlist: reference settings;
       xtrtol 7; maximum step 10 ns; without S_IDLE; S_IDLE 10 um
     - 270.0, 270.0, 561.58, 561.56, 330.0 us
     -
   * - Two-pulse bench (NSTIM 5, NGAP 2, NREC 20, 620 us), reference
       settings
     - completes, 19 CPU minutes
     -

The trials above did not isolate the stall. The benches in CI are the ones
that complete at the reference settings (method gear, reltol 1e-4), and every
figure in the README comes from such a completed run.

3.1 Cause of the stall
----------------------

A later search traced the stall to the Newton iteration, not to a node of the
design. It used the short sequence (NSTIM 10, NGAP 5, NREC 20) at tt. At the
reference settings this run stops at 330 us after 6.5 CPU minutes. With
reltol 1e-3 and trtol 7 it stops at 231.57 us after 2.3 minutes, and that is
the case used below.

- **The solution turns to nan.** With ``set ngdebug``, ngspice reports
  ``non-convergence, node vcm is nan``. vcm is simply the first node that is
  not held by a source, which is why the earlier runs named it. The stop
  message says ``cause unrecorded``, which is what ngspice prints for a nan.
- **How the failing step was traced.** The kit's Verilog-A source of PSP103
  and r3_cmc was compiled with OpenVAF into a folder outside the project. The
  copy was changed only by added prints: one for a nan current or charge, and
  one for any terminal voltage past 20 V (later 4 V), with the time. The runs
  loaded this copy in place of the kit's compiled model. The copy is not part
  of the project, and no figure of the project comes from it.
- **What the prints show.** The first large step of the failing attempt is
  at 211.585 us, in the drive window, while the ND level shifter flips.

  - In the first iteration, OUT of XLSND (the ND gate) is solved at 26 V, so
    ND pulls WE to -146 V.
  - The iterates then swing by tens of volts for seven iterations, and
    reach -3,170 V, 14,400 V and 10^7 V in the next three.
  - At 10^7 V the JUNCAP junction current of several devices evaluates to
    nan.

- **Why no retry recovers.** The kit's compiled PSP103 has no voltage
  limiting (no ``$limit``). ngspice evaluates an OSDI device at the last
  iterate rather than at a predicted point. After a failed step it cuts the
  step by 8 and starts again from that iterate, which is now nan. This was
  read in ngspice's public source of the OSDI load, the transient loop and
  the Newton loop. So every retry fails, down to a step of 6e-19 s. Without
  the nan, the retries recover: smaller swings (20 to 50 V) occur at each
  CLK edge of the same run, and each one ends with a cut step and a
  converged retry.
- **Where the swings start.** A census of iterates past 4 V over the first
  100 us (STIM and GAP) found them only in kpc_clkgen.

  - Most are in the XOR edge detector of the missing-clock timer (XGEP), its
    inverter XGEB and XMPC. The next are the drive-window gates (XGND, XGLN,
    XGDW) and the clock input gates XIN1 and XIN2.
  - Over the whole run up to the stop, the level-shifter outputs and the
    IDAC cells also appear.
  - These are the places where a large step meets a gate in its
    high-gain region: the clock edge into the XOR, and the slow RC tap ramp
    into XBD5 ahead of the drive window. A regenerative level shifter then
    flips inside the same attempted step.

- **Cost.** The same swings cost run time. Over the first 100 us at the
  reference settings, 1,859 of 8,595 attempted time points were rejected, and
  Newton took 3.5 iterations per accepted point, counting the iterations of
  the rejected attempts. ``set xtrtol=7`` cut the
  accepted points from 6,736 to 3,736, but the run time only from 63 to 48
  CPU seconds, because the iterations per point rose to 4.6.
- **Settings that did not help.** ``itl4`` would cap the iterations of an
  attempt before the swing grows, but ngspice 45 ignores it here: a diode
  test with ``itl4=1`` ran the same 2,249 iterations as with 10.
  ``nodedamping`` acts only in the operating point.

The nan is therefore a property of the kit's PSP103 model as compiled for
ngspice together with ngspice's OSDI retry, and none of the settings tried
removes it. What brings a large step onto a switching gate was found later
(section 3.2), and the kpc_clkgen changes proposed here were made
(section 3.3).

3.2 The clock source's lost breakpoint
--------------------------------------

A second search, on the reworked kpc_clkgen of section 3.3, found what
brings the large step of section 3.1 onto the CLK edges. It used the same
short sequence at tt and the reference settings, which then stopped at
270 us.

- **The failing attempt spans the whole edge.** The last accepted time point
  was the breakpoint at 270.000 us, where CLK starts to rise. The next
  attempt went to 270.05 us, a 50 ns step: one tenth of the 500 ns step
  taken through the quiet end of the period before. The 5 ns edge of CLK,
  the bench's two clock inverters, the clock gates of kpc_clkgen and the
  S_LIN level shifter all switched inside that one step. The instrumented
  model of section 3.1 printed gate voltages of 7 to 11 V on the bench's
  clock inverters in the first iteration, and the run stopped as before. At
  the CLK edges that ran through, the attempts after the breakpoint fell 2
  to 4 ns after it.
- **Why the step was not cut at the end of the rise.** ngspice sets the next
  breakpoint of a repeating PULSE source from the position in the period:
  the time less the delay, less the period times the floor of their ratio.
  This was read in ngspice's public source of the voltage source's accept
  routine. Where the ratio comes out just below a whole number, the source
  takes itself to be at the end of a period and asks for a breakpoint a
  rounding error away, which ngspice drops as closer than its least
  breakpoint spacing. No breakpoint is then left at the end of the rise.
  For the bare sums 10 us + k x 10 us the ratio rounds low at 280, 300, 320,
  550 and 590 us, among others; in a run the breakpoint times are sums of
  earlier steps, so the periods hit differ from run to run. Stops at CLK
  edges were recorded at 270, 280 and 330 us (section 3, section 3.1 and
  the two trials of the design review's L10).
- **Fix.** The channel benches take CLK from a PWL source with every corner
  written out (``benches/clock_pwl.inc``, generated by
  ``scripts/clock_pwl.tcl``). ngspice sets a PWL breakpoint at each listed
  time, with no period to round. The clock's levels, 5 ns edges, stop after
  nclk periods and stop level are those of the PULSE source it replaces.
- **Result.** The short sequence runs to its end at 400 us at the reference
  settings, with the former kpc_clkgen (490 CPU s) and with the reworked one
  (368 CPU s). Run with the instrumented model, the reworked one printed no
  nan. The channel, pulses and stopclk benches completed at every corner
  that CI runs, and so did the past-compliance case (section 3.4).

3.3 Fewer switching events in kpc_clkgen
----------------------------------------

Counting the time points of the short sequence by their place in the clock
period showed where the run time goes. In STIM and GAP a period took 475
points, half of them at the first delay tap, which only the timer's edge
detector used there. In recovery a period took about 1,500 points, about
150 to 200 at each switching event: the two CLK edges, d1 after each edge,
and taps 2 to 5 after each edge, although taps 2 to 5 time only events after
the falling edge and taps 3 to 5 serve only the comparator and ND, which are
idle in CLAMP.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A channel transient took 25 CPU minutes at tt, 475 time points a STIM
       period and about 1,500 a recovery period.
     - Every tap of the delay line switched after both CLK edges in every
       state, and the timer's XOR switched at both ends of a 50 ns pulse.
     - The line's input is gated by HOLDEN, so it idles outside recovery.
       Taps 2 to 5 are the OR of their input and their RC ramp: they rise
       one gate delay after d1, and only their fall waits for the ramp.
       Taps 3 to 5 are gated by CMPEN and idle in CLAMP, where S_LIN now
       opens at tap 2, 50 ns after S_H has opened (124 ns after the falling
       edge at tt, against 600 ns before, so the window is 8.88 us instead
       of 8.40 us). The timer is two RC timers, one charged in each CLK
       phase (section 1.4).
   * - The XOR edge detector and its recharge PMOS produced most of the
       Newton swings past 4 V in STIM and GAP (section 3.1).
     - A static XOR of CLK and its delayed copy, with a 50 ns recharge.
     - No gate compares CLK with a delayed copy any more.

Measured on the short sequence at tt with the reference settings: the first
100 us (start, STIM and GAP) took 36 CPU s against 76 s, with 3,647
attempted time points against 6,736 and 12,540 Newton iterations against
23,674; a STIM period now takes 233 points and a CLAMP period about 960. The
whole short sequence took 368 CPU s against 490 s. The channel bench ran
in about 20 minutes at each corner with seven runs at once on the 8 cores
(2026-12-23, working tree of this release). In CI, where it shares the cores
with the other benches, its three runs took 83 CPU minutes (CI run of commit
928cc1f) against 92 (CI run of commit 906d868), and CI as a whole did not get
shorter: 30.6 minutes and 147.1 CPU minutes against 32.7 and 141.9. The
startup bench's smaller step (section 3.4) added about 3 CPU minutes, and
the rest of the difference was not traced. The same channel run took 20
minutes among seven runs and 27.5 minutes inside CI, so its time depends on
what shares the cores as much as on the circuit. In the CI run of commit
a716868, which also ends the two-pulse run after the second trip, the
channel runs took 24 to 25 minutes, and CI 27.5 minutes and 136.3 CPU
minutes. The longer S_LIN window moves the channel's figures at
tt as follows: t10 from 104.2 to 101.3 us, the peak from 44.0 to 40.2 mV,
quiet_1mv from 190 to 180 us and the recovery power from 249.4 to 248.7 uW;
the residual (0.086 mV) and t_trip (91.5 us) are unchanged. The loop bench
now closes S_LIN at 1.12 us as the channel does.

3.4 Other settings and sequences
--------------------------------

Each case below was run once on the netlist of this release, on one thread.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Result
     - Before
   * - Channel bench at tt, gear, reltol 1e-3
     - stops at 551.58 us, where ND's drive window opens in the first SLEW
       period (2.4 CPU minutes)
     - stopped at 582 us, in SLEW
   * - Channel bench at tt, trapezoidal, reltol 1e-3
     - stops at 561.58 us, the same event one period later (2.5 CPU
       minutes)
     - stopped at 280 us, at a CLK edge in STIM
   * - Past compliance: ``make compliance``, code 63 for 150 us at tt
     - completes; residual 0.0858 mV at 600 us, TRIP 161.5 us after t0
     - stopped at 270 us, a CLK edge in STIM
   * - Clkgen bench at tt, VDD 1.32 V, with the CLAMP copy of section 3.3
       added
     - completes with an explicit PWL clock, a 1 Tohm shunt and a 10 ns
       maximum step; with the PULSE clock it had stopped at ff, 0 C and
       VDD 1.08 V, and with the PWL clock and the shunt at a 100 ns maximum
       step at tt and VDD 1.32 V
     - completed with one instance
   * - Startup at tt, 0 C and VDDH 2.97 V
     - completes with a 20 ns maximum step: VDD good at 0.721 V, flip
       margin 108.7 mV; the other 11 combinations give the figures they
       gave with 200 ns (0.606 to 0.788 V, 94.3 to 191.8 mV)
     - stopped at 52.6 us, while the flip-test shifter, its clear held,
       flipped under the slow VDD ramp

The stops at reltol 1e-3 fall where a slow RC ramp (tap 5) carries the drive
window gates and the ND level shifter through their flips in one step, the
event of section 3.1. The same run with the instrumented model passed that
point, so the event sits at the edge of what the kit's compiled model and
ngspice's retry get through. A trial copy with an ideal 200 kohm resistor in
series with ND's gate, which slows ND's turn-on to tens of nanoseconds, ran
through the first five windows and stopped at the sixth (601.59 us), so a
slower ND edge makes the stop rarer but does not remove it; the trial is not
part of the design. No further cause was isolated. The benches
keep the reference settings (gear, reltol 1e-4), at which every channel-type
bench of CI and the past-compliance case complete.

3.5 Profile and attempts 4 to 6
-------------------------------

A short sequence (NSTIM 10, NGAP 5, NREC 20, 400 us) at tt was profiled with
``.option acct``, ``rusage`` every 10 us and ``perf record`` on the sources of
commit 5f44d76 (2026-12-24). It took 420 CPU s: 86 % in device load, 8 % in
factoring and 3.5 % in solving, with 28,278 accepted and 10,614 rejected time
points and 4.75 Newton iterations a point. The compiled PSP103 model took
61 % and the maths library it calls 16 %. Every transistor is evaluated at
every iteration, so the blocks share the time by their 582 MOS devices: the
level shifters 30 %, kpc_clkgen 21 %, the IDAC 15 %, the comparator 12 % and
the sequencer's kit buffers 12 %. A SLEW period took 22 to 28 CPU s, a CLAMP
period 13 to 15 s and a STIM or GAP period 3.2 s, so CLAMP carries about two
thirds of a full run. A CLAMP period has five events (CLK rise, S_H closing,
CLK fall, S_H opening, S_LIN closing), each 100 to 230 time points, and each
is a phase that the circuit applies.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Result
     - Kept
   * - 4. Each IDAC cell's units as one 16-finger kit device (63 unit
       instances to 7), or as four-finger devices (17)
     - About 10 % less CPU at equal load, with the same time points and
       channel figures within rounding at tt, ss_cold and ff_hot (16
       fingers) and tt and ff_hot (four fingers). The kit's mismatch model
       draws its L and W offsets once an instance and does not scale them
       with the number of fingers, so 16 fingers raised the worst DNL of 40
       samples from 0.080 to 0.113 LSB and INL from 0.069 to 0.090 LSB. The
       four-finger version kept 0.085 and 0.070 LSB but its ss_cold channel
       stopped with "timestep too small" at 950.08 us, 80 ns after a CLK
       rise in CLAMP.
     - no
   * - 5. Level shifters without the unused OUTB buffer (ND, S_REG, S_RECM,
       S_LIN, S_IDLE)
     - In a hand-edited deck outside signoff, 3.9 % fewer iterations and
       3.6 % fewer time points; the flip at ss, 0 C and VDD 1.08 V stayed
       within 2.5 ns. It needs a second leaf cell, and its clear was not
       checked.
     - not built
   * - 6. kpc_clkgen's drive-window gates held idle outside their state
     - 1.4 % fewer iterations for 8 more transistors; 20.9 against 21.0 CPU
       minutes at tt.
     - no

4. Crossings
============

``make crossings`` ran every block's shortest bench once at the crossings
that the ranges allow, on the schematic with the comparator extracted (run of
2026-12-23 on commit a4b1095 with the working tree's Makefile, 12 CPU
minutes). The corner names are those of ``benches/crossings.toml``: ss_hot is
ss_cold at 85 C, ff_cold is ff_hot at 0 C, and the passive columns pair ss
transistors with bcs resistors and capacitors, and ff transistors with wcs
ones. Every one of the 96 row evaluations was met. The table gives the
figures nearest their limits.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Figure (limit)
     - ss, 85 C, supplies low
     - ff, 0 C, supplies high
     - tt, VDD 1.08 V, VDDH 3.63 V
     - ss, bcs passives
     - ff, wcs passives
   * - loop_pm (60 deg min)
     - 85.6
     - 76.4
     - 81.3
     - 77.2
     - 85.2
   * - clamp_pole (0 to 0.9)
     - 0.466
     - 0.115
     - 0.270
     - 0.235
     - 0.393
   * - clamp_gain (2 to 6.8 mS)
     - 2.61
     - 3.94
     - 3.33
     - 3.54
     - 2.87
   * - OTA systematic offset (mV)
     - 0.27
     - -0.12
     - -0.01
     - -0.25
     - 0.38
   * - IDAC full scale, 0 to 2.2 V (uA)
     - 638.3 to 639.0
     - 644.0 to 644.6
     - 643.4 to 643.9
     - 638.8 to 639.4
     - 643.6 to 644.0
   * - bias_startup (20 us max)
     - 3.42
     - 4.56
     - 3.50
     - 3.59
     - 4.41
   * - VDD-good threshold (V) and clear margin (mV)
     - 0.696 / 165
     - 0.695 / 124
     - 0.724 / 151
     - 0.763 / 126
     - 0.635 / 164
   * - missing_clock_timer (10 to 30 us)
     - 22.7
     - 13.3
     - 18.7
     - 13.8 (1.32 V: stopped)
     - 22.6 to 22.7
   * - phase_nonoverlap (20 ns min)
     - 75.1
     - 45.4
     - 62.0
     - 46.3
     - 74.9
   * - comp_thin_gate_stress margin (mV)
     - 62.9
     - 216.2
     - 90.1
     - 129.1
     - 159.1
   * - comparator offset, nominal, extracted (mV)
     - -0.34
     - -0.22
     - -0.44
     - -0.40
     - 0.14
   * - idle_offset (0.1 mV max)
     - 0.0006
     - 0.0002
     - 0.0003
     - 0.0004
     - 0.0004

The clkgen rows above come from the reworked kpc_clkgen and its bench
(PWL clock, 1 Tohm shunt, 10 ns maximum step), run on the working tree of
commit 928cc1f on 2026-12-23; the other rows are from the run named above.
At ss with bcs passives and VDD 1.32 V the clkgen bench stopped with
"timestep too small" 42 ns after the second rising edge of CLK, where the
sampling switches' level shifters flip; before the shunt its operating point
failed there. With the EN pad capacitance of section 8 that case completes
(13.75 us, 46.4 ns), and the case at ff with wcs passives and VDD 1.32 V
stops instead, 80 ns after the third falling edge, with "trouble with node
en" (``make crossings`` with the clkgen bench, 2026-12-24, the sources of
commit ef44abf). That case is listed in ``signoff/pending``. The other three
crossings completed in the same run.

``make crossings-channel`` ran the channel bench at the two crossings where
the clamp is slowest and fastest (2026-12-23, working tree of commit
928cc1f, about 25 minutes each, two at once). Every row of the bench was
met except recovery power, which the specification judges at typical only
and which read above 300 uW at ff and 0 C. That netlist kept the IDAC
reference on whenever EN was high, so the power row below does not hold for
the reference enable of section 8.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, 85 C, supplies low
     - ff, 0 C, supplies high
   * - residual_600us (5 mV max)
     - 0.313 mV
     - 0.011 mV
   * - residual_700us (1 mV max)
     - 0.313 mV
     - 0.011 mV
   * - kick_600us (5 mV max)
     - 0.348 mV
     - 0.348 mV
   * - t_trip and t10
     - 91.6 and 88.0 us
     - 91.4 and 115.7 us
   * - recovery power (300 uW max at tt)
     - 221.0 uW
     - 303.4 uW


5. Sequencer flow
=================

``scripts/flow.tcl`` takes ``rtl/kpc_seq.sv`` through the stock
OpenROAD-flow-scripts flow on sg13g2_stdcell (``flow/kpc_seq``), runs the
kit's KLayout DRC on the final GDS, then times the routed design with OpenSTA
at the slow and the fast corner, one Liberty at a time, with a 5 % derate.
The slow corner is extracted with maximum and the fast one with minimum RC.
The platform's extraction rules are nominal only, so each of their entries is
scaled by the ratio of the kit's maximum or minimum rule to its nominal one
(the kit's OpenRCX rules from its Magic extraction). Wire capacitance moves by
about 13 %, and via resistance stays nominal because neither rule set holds
it. The flow bench of CI prints the router's violations and the DRC's markers
and judges their sum.

The DRC runs the kit's main, antenna, density and extra-rules decks on one
thread. The minimum-density rules (AFil.g, AFil.g2, GFil.g, M1.j to M5.j,
TM1.c, TM2.c, M1Fil.h to M5Fil.h) are not counted, because the chip's fill
meets them and their 800 um window is larger than the 121 um block; the
script prints how many it left out. On a copy of the GDS with two Metal2
faults drawn in, the deck reported M2.a and M2.b and the script counted both
(run by hand on 2026-12-24, not part of CI).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The platform's routing tracks miss the cells' grid (read in its
       track script).
     - The stock track script gives Metal5 a 3.48 um x pitch and offsets
       that do not match sg13g2_stdcell.
     - The design's own track script: 0.48 um in x and 0.42 um in y on
       Metal1 to Metal5, with a global-routing layer adjustment of 0.3.

CLK is constrained as the benches drive it, 10 us with 1 us high. The
strobe clocks only the trip register, so it is constrained as a clock of the
CLK period that rises 480 ns after CLK falls. TRIP from the
comparator's latch is timed from 355 to 410 ns after CLK falls (LATCH and
its decision), which leaves about 70 ns before the strobe at tt; both come
from the same delay line, so they track over the corners, but that margin
was not checked at the corners. EN, VDD good and the missing-clock flag
clear the reset synchroniser asynchronously and are timed against CLK here.
The detailed router skips the LEF58 enclosure rules of the via layers,
which is why the KLayout DRC runs on the final GDS.


6. Real-number model
====================

``model/kpc_model.sv`` runs the product RTL (``rtl/kpc_seq.sv``) with
real-valued stand-ins for the analog blocks, in Icarus. The electrode pair is
linear between switch events, and its two double layers are equal, so their
sum V_C follows one first-order equation and is advanced in closed form from
event to event (``model/kpc_electrode_model.sv``). The comparator decides on
V_C at the falling CLK edge against V_TR plus its trip offset, the clamp holds
V_C at the same edge and drives I = gm2 A1 (V_H - V_OS) through S_LIN,
clipped at the class-A source and the largest sink, and ND, S_RECM, S_IDLE
and S_REG are resistors to their sources. The phase delays and the
missing-clock timer follow kpc_clkgen (``model/kpc_phases_model.sv``).

The model bench (``scripts/model.tcl``) runs the block decks through the
corner's header and netlist, fits the OTA's first-stage gain, G and current
limits from a 1 mV-step input sweep (``scripts/model_measure.tcl``), runs the
model and its own transistor channel up to t0 + 150 us, and compares the two
on t10. At tt in the CI run of commit ee4d699 it gave G = 3.24 mS (gm2 = 208 uS, A1 = 15.6), a 40.1 uA source, a
251 uA sink, R_ND = 35.4 ohm, 35.1 ohm through S_RECM and the VCM source,
132.4 uA at code 13, a -0.32 mV trip offset, and t10 of 101.77 us from the
model against 101.25 us from the transistors (0.52 %).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model bench's first transistor run gave t10 = 0 and never
       tripped.
     - The deck was written into the run folder with its includes by
       path, and ``kpc_channel.spice``'s ``$ROOT`` in the d_cosim path was
       never replaced, so d_cosim loaded nothing; ngspice went on without
       the sequencer.
     - The bench reads every include into the deck and replaces ``$ROOT``,
       and a log line of a failed code-model load now stops the bench.
   * - The model's record held ``x`` for the recovery flag until the reset
       synchroniser released.
     - The flag was written as the sequencer's output, unknown before its
       reset ends.
     - The record writes 1 only for a known high level.
   * - The model's IDAC gave 0 A for CODE 32 to 47 and 16 LSB for 48 to 63
       (seq bench).
     - The sum of three 1-bit cell flags inside a real expression was
       evaluated at 1 bit and wrapped.
     - The cells are counted with ``$countones`` before the conversion.
   * - Three slips passed the measure script: a value on the line after its
       name, a fit with every x equal after rounding, and a record with a
       short or non-numeric column (tests/test_model_measure.tcl).
     - ``\s`` spans line ends in the figure pattern, the fit tested only its
       spread, and settle_time read only the samples it walked.
     - The pattern takes blanks and tabs, the fit needs two distinct x
       values, and settle_time checks every column first.
   * - The switches bench's operating point converged only through ngspice's
       transient fallback (signoff note in the CI run of commit ee4d699).
     - C_H and the OTA side of the open S_LIN have no DC path.
     - The deck sets the 1 Tohm shunt of the channel benches, and the model
       bench now stops on a block run whose operating point falls back to a
       transient one.
   * - One of three channel mismatch samples at tt stopped with "timestep too
       small" at the CLK edge 20 us after t0 (``make mismatch-residual``).
     - Not isolated; the stall of section 3.1 at another event.
     - None. The case stays in the run and is listed under
       channel_robustness.

7. Sequencer changes
====================

OFF (EN low) now closes S_RECM as well as S_IDLE: ``re_vcm`` follows IDLE and
recovery and is no longer gated by EN. Before, RE floated in OFF and a pulse's
charge decayed only through each double layer's 10 Mohm (about 5.8 s from
0.65 V to 5 mV). The enlow bench drops EN 30 us after t0 and leaves 0.24 mV
of V_C at 800 us (tt, working tree of this release).

The two clears below were replaced in a later release by one prep flop that
alone samples START (section 9).

START is asynchronous at the pin, so an edge inside the setup window of CLK
can take the state register into STIM while the one-period clear of the trip
register misses it, and that recovery would then skip slewing. A second clear
comes from a registered copy of ``state == STIM`` one period later. It is a
flop output, so it cannot glitch where the state bits change from SLEW to
CLAMP. A two-flop synchroniser on START would have moved t0 by 20 us, past the
end of the channel record.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The reset test's case with the first clear forced to miss reported
       TRIP high in STIM.
     - With that clear missed, TRIP stays high for the first STIM period
       until the registered clear acts.
     - That case checks TRIP in GAP. Every pulse is checked in GAP, and the
       others in STIM too.

8. Compensation return, reference enable and measurement tests
==============================================================

The clamp OTA's 1.35 pF compensation capacitor now has its own return pin
CC. The switch bank joins CC to WE, the electrode side of S_LIN, while S_LIN
is closed, and to VCM otherwise, through two 1u/0.45u hv NMOS switches driven
by S_LIN's level shifter. With S_LIN closed the capacitor is a Miller
capacitor around the output sink. With S_LIN open it returns to a quiet node,
as the VSS return did, so the ND edges of SLEW never reach x. The
changeovers are not quiet: WE steps by about -110 mV at the handover and by
up to -0.48 V when S_LIN opens at the sink limit, and x takes about 0.9 of
each step through the capacitor. Returned to OUT, the
capacitor would be kicked at every S_LIN closure, because OUT rests at a rail
while S_LIN is open.

The table gives the loop bench before (CI run of commit 924f3dd) and after
(2026-12-24, the sources of commit d9242e8, schematic). The last column is
ff with 0 C (``benches/crossings.toml``).

=========================== ================= ================= ================= ============
Figure                      tt                ss_cold           ff_hot            ff, 0 C
=========================== ================= ================= ================= ============
Phase margin, VSS return    81.5 deg          85.1 deg          77.6 deg
Phase margin, Miller        85.4 deg          88.0 deg          82.7 deg          81.7 deg
Crossing, Miller            1.04 MHz          0.80 MHz          1.33 MHz          1.48 MHz
Sampled pole, VSS return    0.26              0.30              0.31
Sampled pole, Miller        0.31              0.35              0.33              0.13
=========================== ================= ================= ================= ============

The channel with the Miller return and the reference enable below gave, at
tt, ss_cold and ff_hot (2026-12-24, the sources of commit d9242e8,
schematic blocks with the extracted comparator): residual 0.085, 0.033 and
0.322 mV at 600 us, kick 0.13, 0.12 and 0.39 mV, t10 101.5, 88.2 and
113.3 us. x stayed between 0.049 and 2.24 V over the three runs, and between
0.049 and 2.99 V in the case past compliance (``make compliance``, tt), so no
junction of x is forward-biased. The planted OTA fault (capacitor on d1) was
rebased onto the new netlist: the loop bench gives 16.9 deg and a pole of
1.11 with it.

The IDAC reference drew 33 uW from VDDH whenever EN was high. The sequencer
now enters STIM through one PREP period, in which both electrodes stay on
VCM, and its output ``ref_en`` enables the IDAC reference in PREP and STIM
only, through a level shifter of its own. The channel benches start START
one period earlier, so t0 is unchanged. Recovery power at tt fell from 248.7
to 215.0 uW. The idac_wake bench switches the reference on at a PREP edge and
the cells 10 us later: the full-scale current averaged over that first STIM
period is 646.8 uA at 0 V and 645.7 uA at 2.2 V at tt, against 641.1 and
640.9 uA at its end, and 643.6 and 650.5 uA at 0 V at ss_cold and ff_hot.
With the reference enabled 0.1 us into the run the first-period mean is the
same to 0.01 uA, so the excess comes from the cells' own turn-on and not
from the reference.

The clkgen bench takes the CLK high and low times as parameters, and a new
figure watches the missing-clock flag while CLK runs. ``make clock-range``
ran it with 0.8 us high and 10 us low and with 1.2 us high and 8 us low, at
the three corners and both ends of VDD (2026-12-24, schematic, with the EN
capacitance of the table below). Every run met the phase rows, the timer
stayed between 11.03 and 27.88 us, and the flag stayed below 0.9 % of VDD
while CLK ran.

The measurements that the rows read are kept in include files
(``benches/*_measure.inc``) that both the bench and the test decks of
``tests/cases/`` read, for every deck bench. Before this release the
startup, idac_fs, idle, shutdown, enlow, pulses, idac_wake, ota_offset,
switches and comp_trip benches and the channel's recovery power were still
measured inside their decks, untested; they moved with it. The comp_trip bench runs the
search of ``latch_offset_measure.inc``, and the channel-type benches share
``stim_charge_measure.inc`` for the delivered pulse. Each include refuses a
missing or invalid input with an error and a non-zero exit, and ``make test``
runs known-answer cases with the worst value first and last and planted
slips in copies of each file (``tests/mutants_bench/``). The settling
script's tests gained disturbances on both sides of the 600 us window and a
signed excursion inside it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The rebased OTA fault read a phase margin of 376.9 deg and passed
       loop_pm.
     - The margin was 180 deg plus the continuous phase at the crossing,
       which had wound past +180 deg.
     - The margin is folded into [-180, 180) (``loop_margin_measure.inc``),
       with a two-pole case and the same loop with its sign swapped as
       tests. The fault now reads 16.9 deg.
   * - The stopclk measure printed 0 nC past balance for a missing vector;
       comp_stress and powerup dropped a missing node from their worst case;
       idac_lin skipped a nan current.
     - Each measure read what it found.
     - Each measure refuses an incomplete input; the test cases drop a
       vector for each.
   * - The clkgen bench with 0.8 us high and 10 us low stopped with
       "timestep too small" at tt and VDD 1.08 V, 60 ns after the third
       rising edge of CLK (``make clock-range``), and in CI on commit c893ba4
       the nominal clock stopped the same way at ff_hot, 1.7 ns into the
       third rising edge, both with "trouble with node en".
     - Not isolated. The stop named EN, which the bench fed through a bare
       1 kohm pad resistance with only gate capacitance on the node, like
       the VCM stop of section 3.
     - The bench gives EN 1 pF of pad and wire capacitance. The nine CI runs
       and all 18 runs of ``make clock-range`` then complete.
   * - The comparator's trip point moved by up to 0.05 mV between reltol
       1e-4 and 1e-5.
     - The regenerative decision resolves millivolts over nanoseconds.
     - comp_trip runs at reltol 3e-5, within 0.003 mV of 1e-5.

9. START capture, recovery modes and logic benches
==================================================

START is asynchronous at the pin. Before this release two state bits (IDLE
000, PREP 101) and the trip clear sampled it, so a START edge inside one
flop's capture window and not the other's could leave CLAMP with no stimulus
or STIM without its reference lead. Now one prep flop, set by IDLE and START,
is the only flop that samples START. The state register (IDLE 000, STIM 001,
GAP 010, SLEW 011, CLAMP 100, PASSIVE 110) enters STIM from it one period
later, and the prep flop holds the trip register cleared through PREP, which
replaces both clears of section 7. The sequencer has 14 flops against 15.
The flow bench traces START through the synthesized netlist to the flops'
D inputs: it reaches 10 flops on the previous RTL (both state bits, the trip
clear and the phase counter) and exactly one now (row start_flops). t0 keeps
its place, 10 us x (1 + NSTIM + NGAP) after the edge that took START.

MODE[1:0] selects the recovery after GAP and is read at the edge that ends
GAP: 00 and 11 slew and then clamp, 01 clamps from t0, and 10 recharges
passively through S_IDLE and S_RECM for NREC periods with HOLDEN, ND and
S_LIN off. Registering MODE at START would have made START reach two more
flops, so MODE must be stable from the START edge until BUSY falls, like
CODE. The model runs the same RTL, and its recovery flag (BUSY, RE on VCM and
the reference off) gives t0 in every mode.

The model's phases follow HOLDEN and CMPEN as kpc_clkgen's do, and a strobe
with no sample in its own period reads unknown. The seq bench checks every
sequencer output against the datasheet's state table 1 ps after each change
and 2 ns after each rising edge, in every mode, and the reset release edge;
it has 55 kinds of check. Six planted slips of the RTL (``tests/mutants_rtl/``)
are each caught in ``make test``: HOLDEN from CLAMP_EN, RE open in GAP, a
one-flop reset release, a second flop sampling START, MODE 11 recovering
passively and HOLDEN high in PASSIVE.

The OTA's node x was probed against its tail, the well of the input pair, in
channel runs at tt to 950 us and at ss_cold to 700 us, and in the case past compliance (code 63 for
150 us, tt), from the working tree of this release. Where x is high the tail
rises with it: x - tail stayed at or below -6 mV (x up to 2.18 V in the
channel and 2.99 V past compliance, the tail up to 2.19 and 3.00 V), so the
drain-well junction of the input device never conducts. A DC bench of the
bare device gives 13 nA at 0.6 V forward bias at tt and 0.55 uA at ff_hot,
so even 0.6 V would have been small against the 5.8 uA of the pair.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first modes run gave MODE 01 and 10 exactly the figures of MODE
       00.
     - ngspice's Verilator shim sets an input bit with ``1 << bit`` on a
       32-bit int, so in a 34-bit input vector the MODE bits landed on
       bits 1 and 0 (the strobe and CLK) at time 0 and never reached the
       sequencer.
     - MODE has an input vector of its own (``dmode``), so no vector is
       wider than 32 bits; the order of the generated inputs.h sets the
       node order.
   * - The channel with single-output level shifters for ND, S_REG, S_RECM
       and S_IDLE (run-time attempt 5 built as a second leaf cell) stopped
       with "timestep too small" at ss_cold 1 ns after the CLK rise at
       630 us, and at 590 us without the EN capacitance; at tt and ff_hot
       it completed with the figures of CI.
     - Not isolated; the stall of section 3.1 at another event. The same
       netlist with the two-output shifter ran through at ss_cold.
     - Not kept. The channel keeps kpc_ls; the unused inverted drives of
       ND, S_REG and S_RECM no longer enter kpc_hvsw.
   * - With the clkgen bench's 1 pF on EN in the channel benches as well,
       the tt channel stopped 1 ns after the CLK rise at 930 us, in CLAMP.
     - Not isolated, as above.
     - The channel-type benches keep the bare 1 kohm. The other benches
       that drive EN through the pad give it the 1 pF.
   * - Moving the model's passive recharge into the sequencer left the
       model bench's passive run without an end.
     - Its t0 and record followed HOLDEN, which passive recovery never
       raises.
     - They follow the model's recovery flag.
