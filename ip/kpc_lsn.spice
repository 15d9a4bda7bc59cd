* ============================================================================
* kpc_lsn.spice    single-output 1.2 V to 3.3 V level shifter with clear
* ============================================================================
* kpc_ls without the OUTB buffer, for switches that take one gate drive.
.subckt kpc_lsn VDDH VDD VSS IN CLRH OUT

* input inverter (1.2 V)
XMIP inb IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMIN inb IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* pull-downs
* 4 um keeps the flip within 20 ns with a 1.08 V gate drive at ss_cold
XMN1 nl IN  VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMN2 nh inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

* VDD-good clear
* Pulls nh low, so OUT = 0 while VDD is not good.
XMCL nh CLRH VSS VSS sg13_hv_nmos w=2u l=0.45u

* cross-coupled loads
* long and narrow so that the pull-downs win at the weakest corner
XMP1 nl nh VDDH VDDH sg13_hv_pmos w=0.5u l=1u
XMP2 nh nl VDDH VDDH sg13_hv_pmos w=0.5u l=1u

* output buffer
XMBP1 OUT nl VDDH VDDH sg13_hv_pmos w=6u l=0.45u ng=2
XMBN1 OUT nl VSS  VSS  sg13_hv_nmos w=3u l=0.45u

* wire loads
* nh keeps the gate load of the buffer that kpc_ls hangs on it, so both
* latch nodes flip as in kpc_ls
CWNL nl VSS 3f
CWNH nh VSS 12f
.ends kpc_lsn
