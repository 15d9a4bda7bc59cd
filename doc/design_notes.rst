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
   * - With d_cosim in the netlist, the channel took twice the time points.
     - ngspice cuts the truncation tolerance to 1 when XSPICE devices are
       present.
     - ``xtrtol=7`` in the channel bench keeps the default.
   * - The channel run stopped with a 6e-19 s time step at clock edges during
       the pulse (at 270, 280 or 320 us, moving with the solver options). It
       ran through when the IDAC drove a fixed source instead of WE.
     - Not isolated further. Gear or trapezoidal integration, a looser
       relative tolerance, more Newton iterations, a larger gmin, a stronger
       shunt, slower clock edges and an offset clock all still stopped.
     - ``cshunt=1e-16`` (0.1 fF on every node, far below the wire loads) in
       the benches that hold the whole channel. Runs now pass the pulse.
   * - At ff_hot the sequencer never left reset and no pulse was given.
     - The missing-clock timer tripped in about 7 us, inside the 9 us low
       phase of CLK, because the constant-gm current is 1.4 times typical at
       ff_hot and the capacitor is 10 % low.
     - The timer sink was cut to about 1/45 of the core current, so the timer
       trips near 17 us at tt and 12 us at ff_hot.

