* kakpulseclamp recovery phases and missing-clock timer
* ============================================================================
* clkgen.sp    phase timing, non-overlap and timer trip
* ============================================================================
.param vddh = 3.3

* ---------------------------------------------------------------------------
* supplies, bias and enables
* ---------------------------------------------------------------------------
VDDH vddh 0 {vddh}
VDD  vdd  0 {vdd}
REN  vdd en 1k
* EN pad and wire capacitance; with a bare 1 kohm node the run at ff_hot
* stopped at a CLK edge with "trouble with node en"
CEN  en 0 1p
XLS  vddh vdd 0 en clrh enh enhb kpc_ls
XB   vddh vdd 0 en enh enhb ibota vlcm clrh vgood kpc_bias
XOTA vddh 0 vcm vcm otaout ibota enh enhb vcm kpc_ota
VCM  vcm 0 0.825
COT  otaout 0 1p

* sequencer outputs in SLEW, through kit buffers
RSL  vdd slew0 1k
XBSL slew slew0 vdd 0 sg13g2_buf_1
RCL  clamp0 0 1k
XBCL clamp clamp0 vdd 0 sg13g2_buf_1
XBCE cmpen slew0 vdd 0 sg13g2_buf_1
XBHE holden slew0 vdd 0 sg13g2_buf_1

* CLK: three periods, then held low; every corner listed, so ngspice keeps a
* breakpoint at both ends of each edge. The high and low times are those of
* the channel benches unless a run sets them.
.param clk_high = 1u
.param clk_low = 9u
VCK  ck0 0 pwl(0 0 2u 0 2.005u {vdd} {2.005u + clk_high} {vdd} {2.01u + clk_high} 0
+ {2u + clk_high + clk_low} 0 {2.005u + clk_high + clk_low} {vdd}
+ {2.005u + 2*clk_high + clk_low} {vdd} {2.01u + 2*clk_high + clk_low} 0
+ {2u + 2*(clk_high + clk_low)} 0 {2.005u + 2*(clk_high + clk_low)} {vdd}
+ {2.005u + 3*clk_high + 2*clk_low} {vdd} {2.01u + 3*clk_high + 2*clk_low} 0)
XCK1 ck1 ck0 vdd 0 sg13g2_inv_1
XCK2 ck  ck1 vdd 0 sg13g2_inv_2

* ---------------------------------------------------------------------------
* phase generator and its loads
* ---------------------------------------------------------------------------
XC vdd 0 en ck slew clamp cmpen holden phisc phish rstt s2 latch strobe ndon linon clklost kpc_clkgen
XL1 vddh vdd 0 phisc clrh phisc_h phisc_hb kpc_ls
XL2 vddh vdd 0 phish clrh phish_h phish_hb kpc_ls
XL3 vddh vdd 0 s2 clrh s2_h s2_hb kpc_ls
XL4 vddh vdd 0 ndon clrh nd_h nd_hb kpc_ls
XL5 vddh vdd 0 linon clrh lin_h lin_hb kpc_ls
CRS rstt 0 20f
CLA latch 0 30f
CST strobe 0 10f
CLO clklost 0 10f

* the same generator in CLAMP (HOLDEN high, CMPEN low): S_H against S_LIN
XBCC clampc slew0 vdd 0 sg13g2_buf_1
XBSC slewc clamp0 vdd 0 sg13g2_buf_1
XBEC cmpenc clamp0 vdd 0 sg13g2_buf_1
XD vdd 0 en ck slewc clampc cmpenc holden phiscc phishc rsttc s2c latchc strobec ndonc linonc clklostc kpc_clkgen
XL6 vddh vdd 0 phishc clrh phishc_h phishc_hb kpc_ls
XL7 vddh vdd 0 linonc clrh linc_h linc_hb kpc_ls

* The operating point failed at ss with bcs passives and VDD 1.32 V; a 1 Tohm
* shunt on every node, as in the channel benches, lets it solve. The 10 ns
* maximum step keeps a step from spanning a clock edge and the flips that
* follow it (the design notes, section 3.4).
.option rshunt=1e12

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
.control
tran 10n 60u 0 10n
.include clkgen_measure.inc
.endc
.end
