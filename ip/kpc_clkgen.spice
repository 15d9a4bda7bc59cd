* ============================================================================
* kpc_clkgen.spice    recovery phases and missing-clock timer
* ============================================================================
.subckt kpc_clkgen VDD VSS EN CLK SLEWEN CLAMPEN CMPEN HOLDEN PHISC PHISH RSTT S2 LATCH STROBE NDON LINON CLKLOST

* clock input, stopped in shutdown
XIN1 clkb CLK EN VDD VSS sg13g2_nand2_1
XIN2 clki clkb VDD VSS sg13g2_inv_2
XIN3 cmpb CMPEN VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* delay line, taps at 50, 100, 300, 400 and 500 ns after each clock edge
* ---------------------------------------------------------------------------
* rhigh into 1 pF, squared up by a buffer; 0.69 RC per stage
XRD1 clki r1 VSS rhigh w=0.5u l=26.5u
XCD1 r1 VSS cap_cmim w=25.8u l=25.8u
XBD1 d1 r1 VDD VSS sg13g2_buf_1
* later taps idle outside recovery, so STIM and GAP cost one stage per edge
XGD1 d1g d1 HOLDEN VDD VSS sg13g2_and2_1
XRD2 d1g r2 VSS rhigh w=0.5u l=26.5u
XCD2 r2 VSS cap_cmim w=25.8u l=25.8u
XBD2 d2 r2 VDD VSS sg13g2_buf_1
XRD3 d2 r3 VSS rhigh w=0.5u l=106u
XCD3 r3 VSS cap_cmim w=25.8u l=25.8u
XBD3 d3 r3 VDD VSS sg13g2_buf_1
XRD4 d3 r4 VSS rhigh w=0.5u l=53u
XCD4 r4 VSS cap_cmim w=25.8u l=25.8u
XBD4 d4 r4 VDD VSS sg13g2_buf_1
XRD5 d4 r5 VSS rhigh w=0.5u l=53u
XCD5 r5 VSS cap_cmim w=25.8u l=25.8u
XBD5 d5 r5 VDD VSS sg13g2_buf_1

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
* drive window
* ---------------------------------------------------------------------------
XGDW drv  clki d5 CLKLOST VDD VSS sg13g2_nor3_1
XGND NDON  drv SLEWEN  VDD VSS sg13g2_and2_1
XGLN LINON drv CLAMPEN VDD VSS sg13g2_and2_1

* ---------------------------------------------------------------------------
* missing-clock timer
* ---------------------------------------------------------------------------
* Every clock edge recharges CT to VDD and RT discharges it, so the time is
* about 0.69 RT CT and does not follow VDD. The rhigh and cmim corners and the
* rhigh temperature coefficient spread that product 2.5 to 1, so RT is sized
* for 11 to 27 us over the corners (18.5 us at tt), not for 15 us at tt.
* The recharge lasts one delay tap, shortest at ff_hot. There a 1 um PMOS
* already leaves CT 1.4 % short of VDD, and a 0.3 um one cuts the time below
* 10 us, so XMPC is 2 um.
XGEP edge  clki d1 VDD VSS sg13g2_xor2_1
XGEB edgeb edge VDD VSS sg13g2_inv_1
XMPC tmr edgeb VDD VDD sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6
XCT  tmr VSS cap_cmim w=64u l=64u
XRT  tmr VSS VSS rhigh w=0.5u l=111u b=11
XGL1 lostb tmr VDD VSS sg13g2_inv_1
XGL2 CLKLOST lostb VDD VSS sg13g2_buf_1

* wire loads
CWCK clki VSS 20f
CWD1 d1 VSS 10f
CWST STROBE VSS 20f
.ends kpc_clkgen
