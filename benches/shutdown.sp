* kakpulseclamp shutdown current, EN low, clock running
* ============================================================================
* shutdown.sp    whole channel with EN low
* ============================================================================
.include ../ip/kpc_channel.spice
.param vddh = 3.3

* ---------------------------------------------------------------------------
* supplies, references and inputs
* ---------------------------------------------------------------------------
VDDH vddh 0 {vddh}
VDD  vdd  0 {vdd}
VCMS vcms 0 0.825
RCMS vcms vcm 10
VTHS vths 0 0.845
RTHS vths vth 1k
* the bench's IREF sink stays on
IREF iref 0 10u
RREF iref 0 10Meg
VCK  ck0 0 pulse(0 {vdd} 2u 5n 5n 1u 10u)
XCK1 ck1 ck0 vdd 0 sg13g2_inv_1
XCK2 clk ck1 vdd 0 sg13g2_inv_2
REN  en 0 1k
CEN  en 0 1p
RST  start 0 10k
RLO  lo 0 10k
XDUT vddh vdd 0 we re vcm vth iref en clk start lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo trip busy kpc_channel
CTR  trip 0 50f
CBY  busy 0 50f

* electrode load, tied to VCM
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
tran 20n 40u 0 500n
.include shutdown_measure.inc
.endc
.end
