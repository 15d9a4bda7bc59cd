* kakpulseclamp bias start-up on a supply ramp
* ============================================================================
* startup.sp    bias start-up with EN during and after the ramp
* ============================================================================
.param vddh = 3.3

* ---------------------------------------------------------------------------
* EN with the supplies, and EN 30 us after them
* ---------------------------------------------------------------------------
* Both supplies ramp from 0 in 10 us, starting at 1 us.
VDDH vddh 0 pwl(0 0 1u 0 11u {vddh})
VDD  vdd  0 pwl(0 0 1u 0 11u {vdd})

* EN follows VDD through the pad
REA  vdd ena 1k
CEA  ena 0 1p
XLEA vddh vdd 0 ena clrha enha enhba kpc_ls
XBA  vddh vdd 0 ena enha enhba iba vlcma clrha vgooda kpc_bias
VMA  iba ibna 0
XOA  vddh 0 vcm vcm outa ibna enha enhba vcm kpc_ota

* EN driven late through a kit buffer
VENB enb0 0 pwl(0 0 40u 0 40.01u {vdd})
XBEB enb enb0 vdd 0 sg13g2_buf_1
XLEB vddh vdd 0 enb clrhb enhb enhbb kpc_ls
XBB  vddh vdd 0 enb enhb enhbb ibb vlcmb clrhb vgoodb kpc_bias
VMB  ibb ibnb 0
XOB  vddh 0 vcm vcm outb ibnb enhb enhbb vcm kpc_ota

* ---------------------------------------------------------------------------
* VDD-good threshold, VDDH first
* ---------------------------------------------------------------------------
* VDD of this copy rests at 0 until VDDH is up, then ramps slowly. The extra
* shifter has its clear tied high and its input at VDD, so its flip is the VDD
* that a shifter with a high input needs to beat an active clear.
VDDC vddc 0 pwl(0 0 15u 0 75u {vdd})
REC  vddc enc 1k
XLEC vddh vddc 0 enc clrhc enhc enhbc kpc_ls
XBC  vddh vddc 0 enc enhc enhbc ibc vlcmc clrhc vgoodc kpc_bias
XOC  vddh 0 vcm vcm outc ibc enhc enhbc vcm kpc_ota
XLFX vddh vddc 0 enc vddh flipc flipbc kpc_ls

* OTA common mode and output loads
VCM  vcm 0 0.825
COA  outa 0 1p
COB  outb 0 1p
COC  outc 0 1p

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
.control
* The 20 ns maximum step keeps the slow VDD ramp from carrying the flip-test
* shifter through its regenerative flip in one step (the design notes,
* section 3.4).
tran 20n 100u 0 20n
.include startup_measure.inc
.endc
.end
