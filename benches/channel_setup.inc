* ============================================================================
* channel_setup.inc    supplies, inputs and electrode load of a channel bench
* ============================================================================
* The deck that includes this file sets code, nstim, ngap, nrec and mode, the CLK
* pulse count nclk and its stop level clk_stop_high, the START times start1
* and start2, the time en_fall at which EN falls, and the initial double-layer
* voltage vc0.
.include ../ip/kpc_channel.spice
.param vcm_v = 0.825
.param vtr_v = 0.020
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
VDDH vddh 0 {vddh}
VDD  vdd  0 {vdd}
* reference buffer with its pin decoupling
VCMS vcms 0 {vcm_v}
RCMS vcms vcm 10
CCMS vcm  0   100n
VTHS vths 0 {vcm_v + vtr_v}
RTHS vths vth 1k
IREF iref 0 10u
RREF iref 0 10Meg

* ---------------------------------------------------------------------------
* logic inputs
* ---------------------------------------------------------------------------
* CLK: 100 kHz, high for the first 1 us of each period, first rise at 10 us.
* After nclk periods it stops low, or high when clk_stop_high is 1. Every edge
* is a PWL corner, so ngspice keeps a breakpoint at both ends of it.
.include clock_pwl.inc
XCK1 ck1 ck0 vdd 0 sg13g2_inv_1
XCK2 clk ck1 vdd 0 sg13g2_inv_2
* START high for 10 us from start1 and from start2; 35 us spans the CLK
* edge at 40 us, after the reset synchroniser has released, so PREP takes
* the period from 40 us and STIM starts at 50 us
VST  st0 0 pwl(0 0 {start1} 0 {start1 + 10n} {vdd} {start1 + 10u} {vdd} {start1 + 10.01u} 0
+ {start2} 0 {start2 + 10n} {vdd} {start2 + 10u} {vdd} {start2 + 10.01u} 0)
XST1 st1 st0 vdd 0 sg13g2_inv_1
XST2 start st1 vdd 0 sg13g2_inv_1
* EN high through the pad resistance until en_fall. The 1 pF of pad
* capacitance that the other benches give EN is left out here: with it the
* channel stopped at a CLK edge at tt.
VEN  en0 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall + 5n} 0)
REN  en0 en 1k

* phase lengths and code, each pin through 10 kohm
VPC0 pc0 0 {vdd * bit(code, 0)}
VPC1 pc1 0 {vdd * bit(code, 1)}
VPC2 pc2 0 {vdd * bit(code, 2)}
VPC3 pc3 0 {vdd * bit(code, 3)}
VPC4 pc4 0 {vdd * bit(code, 4)}
VPC5 pc5 0 {vdd * bit(code, 5)}
VPS0 ps0 0 {vdd * bit(nstim, 0)}
VPS1 ps1 0 {vdd * bit(nstim, 1)}
VPS2 ps2 0 {vdd * bit(nstim, 2)}
VPS3 ps3 0 {vdd * bit(nstim, 3)}
VPS4 ps4 0 {vdd * bit(nstim, 4)}
VPS5 ps5 0 {vdd * bit(nstim, 5)}
VPG0 pg0 0 {vdd * bit(ngap, 0)}
VPG1 pg1 0 {vdd * bit(ngap, 1)}
VPG2 pg2 0 {vdd * bit(ngap, 2)}
VPG3 pg3 0 {vdd * bit(ngap, 3)}
VPG4 pg4 0 {vdd * bit(ngap, 4)}
VPG5 pg5 0 {vdd * bit(ngap, 5)}
VPR0 pr0 0 {vdd * bit(nrec, 0)}
VPR1 pr1 0 {vdd * bit(nrec, 1)}
VPR2 pr2 0 {vdd * bit(nrec, 2)}
VPR3 pr3 0 {vdd * bit(nrec, 3)}
VPR4 pr4 0 {vdd * bit(nrec, 4)}
VPR5 pr5 0 {vdd * bit(nrec, 5)}
VPR6 pr6 0 {vdd * bit(nrec, 6)}
VPM0 pm0 0 {vdd * bit(mode, 0)}
VPM1 pm1 0 {vdd * bit(mode, 1)}
RC0 pc0 c0  10k
RC1 pc1 c1  10k
RC2 pc2 c2  10k
RC3 pc3 c3  10k
RC4 pc4 c4  10k
RC5 pc5 c5  10k
RS0 ps0 ns0 10k
RS1 ps1 ns1 10k
RS2 ps2 ns2 10k
RS3 ps3 ns3 10k
RS4 ps4 ns4 10k
RS5 ps5 ns5 10k
RG0 pg0 ng0 10k
RG1 pg1 ng1 10k
RG2 pg2 ng2 10k
RG3 pg3 ng3 10k
RG4 pg4 ng4 10k
RG5 pg5 ng5 10k
RR0 pr0 nr0 10k
RR1 pr1 nr1 10k
RR2 pr2 nr2 10k
RR3 pr3 nr3 10k
RR4 pr4 nr4 10k
RR5 pr5 nr5 10k
RR6 pr6 nr6 10k
RM0 pm0 md0 10k
RM1 pm1 md1 10k

* ---------------------------------------------------------------------------
* channel and electrode load
* ---------------------------------------------------------------------------
XDUT vddh vdd 0 we re vcm vth iref en clk start c0 c1 c2 c3 c4 c5
+ ns0 ns1 ns2 ns3 ns4 ns5 ng0 ng1 ng2 ng3 ng4 ng5 nr0 nr1 nr2 nr3 nr4 nr5 nr6 md0 md1
+ trip busy kpc_channel
CTR  trip 0 50f
CBY  busy 0 50f
CDW  we tw 120n
RDW  we tw 10Meg
RSP  tw tr 2k
CDR  tr re 120n
RDR  tr re 10Meg
* tissue tie to VCM, so IDLE leaves no offset across RE
RTIE tw vcm 1G
* vc0 splits over the two double layers, both electrodes at VCM
.ic v(we)={vcm_v} v(tw)={vcm_v - vc0 / 2} v(tr)={vcm_v + vc0 / 2} v(re)={vcm_v}

* The hold and top-plate nodes have no DC path, so a 1 Tohm shunt on every node
* lets the operating point solve. It leaks C_H by 5 s time constants.
.option rshunt=1e12 cshunt=1e-16
