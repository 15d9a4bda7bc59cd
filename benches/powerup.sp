* kakpulseclamp power-up with VDDH before VDD
* ============================================================================
* powerup.sp    whole channel, VDDH up 50 us before VDD
* ============================================================================
.include ../ip/kpc_channel.spice

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
* VDDH ramps from 1 us to 11 us, VDD rests at 0 for 50 us more and then ramps
* in 10 us. VCM, VTH and the IREF sink come up with VDDH. Held at full value
* from t = 0, they forward-biased the IDAC wells and pulled IREF below VSS.
VDDH vddh 0 pwl(0 0 1u 0 11u {vddh})
VDD  vdd  0 pwl(0 0 61u 0 71u {vdd})
VCMS vcms 0 pwl(0 0 1u 0 11u 0.825)
RCMS vcms vcm 10
VTHS vths 0 pwl(0 0 1u 0 11u 0.845)
RTHS vths vth 1k
IREF iref 0 pwl(0 0 1u 0 11u 10u)
RREF iref 0 10Meg

* ---------------------------------------------------------------------------
* logic inputs
* ---------------------------------------------------------------------------
* CLK comes from kit inverters on VDD, so it starts with VDD. EN is tied high
* through the pad, START is low, and CODE is 63, so that any cell switch the
* clear failed to hold would put its whole current on WE.
VCK  ck0 0 pulse(0 {vdd} 2u 5n 5n 1u 10u)
XCK1 ck1 ck0 vdd 0 sg13g2_inv_1
XCK2 clk ck1 vdd 0 sg13g2_inv_2
REN  vdd en 1k
CEN  en 0 1p
RST  start 0 10k
RHI  hi vdd 10k
RLO  lo 0 10k
XDUT vddh vdd 0 wed re vcm vth iref en clk start hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo trip busy kpc_channel
CTR  trip 0 50f
CBY  busy 0 50f

* ---------------------------------------------------------------------------
* electrode load
* ---------------------------------------------------------------------------
VQWE wed we 0
CDW  we tw 120n
RDW  we tw 10Meg
RSP  tw tr 2k
CDR  tr re 120n
RDR  tr re 10Meg
RTIE tw vcm 1G

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
* Floating hold and top-plate nodes need the shunt for an operating point.
.option rshunt=1e12 cshunt=1e-16
.control
save vddh vdd vqwe#branch xdut.clrh
+ xdut.nd_h xdut.sreg_h xdut.srecm_h xdut.slin_h xdut.sidle_h xdut.sh_h
+ xdut.phisc_h xdut.phisc_hb
+ xdut.on0 xdut.on1 xdut.on2 xdut.on3 xdut.on4 xdut.on5 xdut.on6
+ xdut.onb0 xdut.onb1 xdut.onb2 xdut.onb3 xdut.onb4 xdut.onb5 xdut.onb6
tran 20n 110u 0 200n
.include powerup_measure.inc
.endc
.end
