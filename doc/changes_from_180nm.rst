==========================================
Changes from the published 180 nm design
==========================================

The method follows "On-Chip Active Pulse-Clamp Stimulation (APCS) for Rapid
Recovery, Charge-Balanced Neural Stimulation" (sections II and III). The
published channel was built in a 180 nm CMOS process with 3.3 V devices and a
1.8 V StrongARM. This channel is built in IHP SG13G2 with sg13_hv devices at
3.3 V and sg13_lv devices at 1.2 V. The table lists what changed and why.

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - Part
     - Published design (section III)
     - This design and the reason
   * - Comparator input
     - C_SAP samples the electrode and the latch compares V_SAP with
       V_CM + V_TR.
     - Bottom-plate sampling on two matched 500 fF capacitors, one on WE and
       one on RE, so the comparison is differential, the RE switch drop
       cancels and no 1.2 V gate sees the electrode. Each top plate has an
       NMOS clamp, because a large stored charge would otherwise drive it
       below VSS.
   * - IDAC cascode
     - A folded-cascode OTA regulates the cascode node for 0 to 3.17 V of
       compliance.
     - A plain cascode biased by an rppd drop in the reference branch. The
       required compliance is 0 to 2.2 V, which the plain cascode holds within
       1 % at ss_cold, and the regulation amplifier and its loop are saved.
   * - IDAC matching
     - Sized so that three sigma of DNL and INL fall within half an LSB.
     - 63 separate 16 um^2 units, each its own instance, so every unit draws
       its own mismatch in simulation.
   * - Clamp OTA gain
     - 35 dB first stage and a class-A G_M output stage.
     - The first stage is loaded by a resistor to about 23 dB, so the
       transconductance from held error to output current is about 3.4 mS.
       The sampled clamp then multiplies the error by about 0.5 each period
       instead of overshooting. The output NMOS source stays at VSS for
       headroom at VCM, and the compensation capacitor is returned to VSS
       because the output is disconnected between drive windows.
   * - Control
     - An SR latch and a four-input AND gate enable the linear mode; the
       clocks come from outside.
     - A synthesisable sequencer with stimulus, gap and recovery counters and
       a trip register, and an on-chip phase generator that derives the
       sampling, latch and drive phases from one 100 kHz clock. A
       missing-clock timer and a VDD-good clear were added for faults that the
       published design does not treat.
