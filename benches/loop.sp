loop: clamp loop phase margin and sampled clamp pole
* ============================================================================
* loop.sp    clamp loop gain and sampled clamp pole
* ============================================================================

* settle = 1 runs the sampled clamp to 192 us for its settled held error,
* about five times the cost of the default run.
.param settle = 0
.csparam settle = {settle}

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
VDDH  vddh   0      {vddh}
VDD   vdd    0      {vdd}
VCMS  vcms   0      0.825
RCMS  vcms   vcm    10

* ---------------------------------------------------------------------------
* bias, one kpc_bias for each OTA as in the channel
* ---------------------------------------------------------------------------
* EN comes from VDD through the pad. The second copy shares the first one's
* level-shifted enable, and its own clear and VDD-good outputs are left open.
RON   vdd    vonr   1k
CON   vonr   0      1p
ROFF  voff   0      1k
XLEN  vddh vdd 0 vonr clrh enh enhb kpc_ls
XBA   vddh vdd 0 vonr enh enhb aibn vlcma clrh vgooda kpc_bias
XBB   vddh vdd 0 vonr enh enhb bibn vlcmb clrhb vgoodb kpc_bias

* ---------------------------------------------------------------------------
* static level-shifted controls
* ---------------------------------------------------------------------------
XLRCM vddh vdd 0 vonr clrh srecm srecmb kpc_ls
XLND  vddh vdd 0 voff clrh nd    ndb    kpc_ls
XLREG vddh vdd 0 voff clrh sreg  sregb  kpc_ls

* ---------------------------------------------------------------------------
* continuous clamp, loop broken at INP
* ---------------------------------------------------------------------------
XLLNA vddh vdd 0 vonr clrh aslin aslinb kpc_ls
XLSHA vddh vdd 0 vonr clrh ash   ashb   kpc_ls
XOTAA vddh 0 ainp vcm aota aibn enh enhb acc kpc_ota
XSWA  vddh 0 awe are vcm aota avh nd sreg srecm aslin aslinb ash ashb voff acc kpc_hvsw
VINJ  ainp   avh    dc 0 ac 1

* electrode load
CDLWA awe    atw    120n
RCTWA awe    atw    10meg
RSPA  atw    atr    2k
CDLRA atr    are    120n
RCTRA atr    are    10meg

* ---------------------------------------------------------------------------
* sampled clamp from V_C = 20 mV
* ---------------------------------------------------------------------------
* S_H is closed from 25 ns after the period starts to 1 us, and from the start
* of the first period so that the operating point holds V_H at WE. S_LIN is
* closed from 1.12 us (tap 2 of kpc_clkgen, as in CLAMP) to 20 ns before the
* next period.
VSHP  shp    0      pulse({vdd} 0 1u   5n 5n 9.015u 10u)
RSHP  shp    shin   1k
VLNP  lnp    0      pulse(0 {vdd} 1.12u 5n 5n 8.855u 10u)
RLNP  lnp    lnin   1k
XLSHB vddh vdd 0 shin clrh bsh   bshb   kpc_ls
XLLNB vddh vdd 0 lnin clrh bslin bslinb kpc_ls

XOTAB vddh 0 bvh vcm bota bibn enh enhb bcc kpc_ota
XSWB  vddh 0 bwe bre vcm bota bvh nd sreg srecm bslin bslinb bsh bshb voff bcc kpc_hvsw

* electrode load
CDLWB bwe    btw    120n
RCTWB bwe    btw    10meg
RSPB  btw    btr    2k
CDLRB btr    bre    120n
RCTRB btr    bre    10meg

* 10 mV on each double layer
.ic v(bwe)=0.845 v(btw)=0.835 v(btr)=0.835 v(bre)=0.825

.control
set num_threads=1
save v(ainp) v(avh) v(bvh) v(vcm)

* ---------------------------------------------------------------------------
* phase margin
* ---------------------------------------------------------------------------
ac dec 20 10m 100meg
.include loop_margin_measure.inc
wrdata loop_gain.dat gain_db phase

* ---------------------------------------------------------------------------
* sampled clamp pole
* ---------------------------------------------------------------------------
if settle = 1
  tran 10n 192u 0 20n
else
  tran 10n 42u 0 20n
end
.include loop_measure.inc
.endc
.end
