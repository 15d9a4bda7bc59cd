* kakpulseclamp channel: code-13 pulse, slewing and clamp on the electrode load
* ============================================================================
* channel.sp    whole-channel transient at one corner
* ============================================================================
.include ../ip/kpc_channel.spice
.param vddh = 3.3
.param vcm_v = 0.825
.param vtr_v = 0.020

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
VDDH vddh 0 {vddh}
VDD  vdd  0 {vdd}
VCMS vcms 0 {vcm_v}
RCMS vcms vcm 10
VTHS vths 0 {vcm_v + vtr_v}
RTHS vths vth 1k
IREF iref 0 10u
RREF iref 0 10Meg

* ---------------------------------------------------------------------------
* logic inputs
* ---------------------------------------------------------------------------
* CLK: 100 kHz, high for the first 1 us of each period, first rise at 10 us
VCK  ck0 0 pulse(0 {vdd} 10u 5n 5n 1u 10u)
XCK1 ck1 ck0 vdd 0 sg13g2_inv_1
XCK2 clk ck1 vdd 0 sg13g2_inv_2
* START spans the CLK edge at 50 us, after the reset synchroniser has released
VST  st0 0 pwl(0 0 45u 0 45.01u {vdd} 55u {vdd} 55.01u 0)
XST1 st1 st0 vdd 0 sg13g2_inv_1
XST2 start st1 vdd 0 sg13g2_inv_1
* EN tied high through the pad resistance
REN  vdd en 1k
* CODE 13, NSTIM 30, NGAP 20, NREC 100
RC0 c0 vdd 10k
RC1 c1 0   10k
RC2 c2 vdd 10k
RC3 c3 vdd 10k
RC4 c4 0   10k
RC5 c5 0   10k
RS0 ns0 0   10k
RS1 ns1 vdd 10k
RS2 ns2 vdd 10k
RS3 ns3 vdd 10k
RS4 ns4 vdd 10k
RS5 ns5 0   10k
RG0 ng0 0   10k
RG1 ng1 0   10k
RG2 ng2 vdd 10k
RG3 ng3 0   10k
RG4 ng4 vdd 10k
RG5 ng5 0   10k
RR0 nr0 0   10k
RR1 nr1 0   10k
RR2 nr2 vdd 10k
RR3 nr3 0   10k
RR4 nr4 0   10k
RR5 nr5 vdd 10k
RR6 nr6 vdd 10k

* ---------------------------------------------------------------------------
* channel and electrode load
* ---------------------------------------------------------------------------
XDUT vddh vdd 0 we re vcm vth iref en clk start c0 c1 c2 c3 c4 c5
+ ns0 ns1 ns2 ns3 ns4 ns5 ng0 ng1 ng2 ng3 ng4 ng5 nr0 nr1 nr2 nr3 nr4 nr5 nr6 trip busy kpc_channel
CTR  trip 0 50f
CBY  busy 0 50f
CDW  we tw 120n
RDW  we tw 10Meg
RSP  tw tr 2k
CDR  tr re 120n
RDR  tr re 10Meg
* tissue tie to VCM, so IDLE leaves no offset across RE
RTIE tw vcm 1G
.ic v(we)={vcm_v} v(tw)={vcm_v} v(tr)={vcm_v} v(re)={vcm_v}

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
* The hold and top-plate nodes have no DC path, so a 1 Tohm shunt on every node
* lets the operating point solve. It leaks C_H by 5 s time constants. Without
* the 0.1 fF on every node the run stopped at clock edges during the pulse with
* a time step of 6e-19 s.
.option rshunt=1e12 cshunt=1e-16
* The settling figures come from scripts/settle.tcl on channel.dat.
.control
save we re tw tr xdut.hold_en trip busy vddh vdd vddh#branch vdd#branch
tran 50n 1265u 0 500n
let diff = v(we) - v(re)
let vc = v(we) - v(tw) + v(tr) - v(re)
let psup = -(v(vddh)*vddh#branch + v(vdd)*vdd#branch)
meas tran t0 when v(xdut.hold_en)=0.6 rise=1
let t600 = t0 + 600u
meas tran p_rec avg psup from=$&t0 to=$&t600
let p_recovery_uw = p_rec*1e6
print p_recovery_uw
wrdata channel.dat diff vc v(xdut.hold_en) v(trip) v(busy)
.endc
.end
