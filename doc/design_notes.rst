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

