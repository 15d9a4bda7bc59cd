* ============================================================================
* kpc_clkgen.spice    recovery phases and missing-clock timer
* ============================================================================
.subckt kpc_clkgen VDD VSS EN CLK SLEWEN CLAMPEN CMPEN HOLDEN PHISC PHISH RSTT S2 LATCH STROBE NDON LINON CLKLOST

* clock input, stopped in shutdown
XIN1 clkb CLK EN VDD VSS sg13g2_nand2_1
XIN2 clki clkb VDD VSS sg13g2_inv_2
XIN3 cmpb CMPEN VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* delay line, taps at 50, 100, 300, 400 and 500 ns after each falling clock edge
* ---------------------------------------------------------------------------
* rhigh into 1 pF, 0.69 RC per stage. The line runs only in recovery (HOLDEN),
* so STIM, GAP and IDLE cost no tap edges.
XGD0 clkr clki HOLDEN VDD VSS sg13g2_and2_1
XRD1 clkr r1 VSS rhigh w=0.5u l=26.5u
XCD1 r1 VSS cap_cmim w=25.8u l=25.8u
XBD1 d1 r1 VDD VSS sg13g2_buf_1
* Taps 2 to 5 time only the falling clock edge (S2, LATCH, STROBE and the drive
* windows open after it). Each is an OR of its input and its RC ramp: it rises
* with its input one gate delay after d1, and falls once the ramp has crossed
* the gate's threshold. The rising ramps are masked by the OR, so a period has
* five slow threshold crossings, not ten, and the high phase need not outlast
* the line.
XRD2 d1 r2 VSS rhigh w=0.5u l=26.5u
XCD2 r2 VSS cap_cmim w=25.8u l=25.8u
XBD2 d2 d1 r2 VDD VSS sg13g2_or2_1
* Taps 3 to 5 serve the comparator and ND alone, so they idle in CLAMP.
XGD2 d2s d2 CMPEN VDD VSS sg13g2_and2_1
XRD3 d2s r3 VSS rhigh w=0.5u l=106u
XCD3 r3 VSS cap_cmim w=25.8u l=25.8u
XBD3 d3 d2s r3 VDD VSS sg13g2_or2_1
XRD4 d3 r4 VSS rhigh w=0.5u l=53u
XCD4 r4 VSS cap_cmim w=25.8u l=25.8u
XBD4 d4 d3 r4 VDD VSS sg13g2_or2_1
XRD5 d4 r5 VSS rhigh w=0.5u l=53u
XCD5 r5 VSS cap_cmim w=25.8u l=25.8u
XBD5 d5 d4 r5 VDD VSS sg13g2_or2_1

* ---------------------------------------------------------------------------
* comparator and hold phases
* ---------------------------------------------------------------------------
* Reset of the top plates opens at CLK falling itself: that edge is the sampling
* instant, and the sampling switches follow 50 ns later.
XGRS RSTT   clki d1 CMPEN VDD VSS sg13g2_and3_1
XGPC PHISC  d1 CMPEN VDD VSS sg13g2_and2_1
XGPH PHISH  d1 HOLDEN VDD VSS sg13g2_and2_1
XGS2 S2     clki d2 cmpb VDD VSS sg13g2_nor3_1
XGLA LATCH  clki d3 cmpb VDD VSS sg13g2_nor3_1
XGST STROBE clki d4 cmpb VDD VSS sg13g2_nor3_1

* ---------------------------------------------------------------------------
* drive windows
* ---------------------------------------------------------------------------
* ND opens after STROBE (tap 5), once the comparison of the period is known.
* In CLAMP nothing is compared, so S_LIN opens at tap 2, 50 ns after S_H has
* opened, and closes at the rising edge as ND does.
XGDW drv  clki d5 CLKLOST VDD VSS sg13g2_nor3_1
XGND NDON  drv SLEWEN  VDD VSS sg13g2_and2_1
XGDL drl  clki d2 CLKLOST VDD VSS sg13g2_nor3_1
XGLN LINON drl CLAMPEN VDD VSS sg13g2_and2_1

* ---------------------------------------------------------------------------
* missing-clock timer
* ---------------------------------------------------------------------------
* One RC timer for each clock level. TA is charged to VDD while CLK is high
* and runs down through its RT while CLK is low; TB the other way round. A
* clock stopped at either level lets one of them fall past the NAND threshold,
* so the time is about 0.69 RT CT from the last edge and does not follow VDD.
* Each capacitor is recharged over a whole phase, so the recharge is full at
* every corner, and no gate sees the clock against a delayed copy of itself.
* The rhigh and cmim corners and the rhigh temperature coefficient spread
* RT CT 2.5 to 1, so RT is sized for 11 to 27 us over the corners (about
* 18 us at tt), not for 15 us at tt. Both PMOS are off with EN low, so
* shutdown draws no timer current; RT then empties both and CLKLOST is high.
* Half the capacitor and twice the bends of a single timer keep the area.
XGTB tbg clkb EN VDD VSS sg13g2_nand2_1
XMPA tmra clkb VDD VDD sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6
XCTA tmra VSS cap_cmim w=45.25u l=45.25u
XRTA tmra VSS VSS rhigh w=0.5u l=111u b=23
XMPB tmrb tbg VDD VDD sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6
XCTB tmrb VSS cap_cmim w=45.25u l=45.25u
XRTB tmrb VSS VSS rhigh w=0.5u l=111u b=23
XGL1 lost tmra tmrb VDD VSS sg13g2_nand2_1
XGL2 CLKLOST lost VDD VSS sg13g2_buf_1

* wire loads
CWCK clki VSS 20f
CWD1 d1 VSS 10f
CWST STROBE VSS 20f
.ends kpc_clkgen
