ota_offset: clamp OTA offset on the electrode load, and its G
* ============================================================================
* ota_offset.sp    clamp OTA offset and transconductance
* ============================================================================

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
VDDH  vddh   0      {vddh}
VDD   vdd    0      {vdd}
VIDD  vddh   vddho  0
VIBH  vddh   vddhb  0
VIBL  vdd    vddb   0
VCMS  vcms   0      0.825
RCMS  vcms   vcm    10

* ---------------------------------------------------------------------------
* bias, one kpc_bias for each OTA as in the channel
* ---------------------------------------------------------------------------
* The G probe's copy shares the enable, and its clear and VDD-good outputs
* are left open.
RON   vdd    vonr   1k
CON   vonr   0      1p
ROFF  voff   0      1k
XLEN  vddh vdd 0 vonr clrh enh enhb kpc_ls
XBD   vddhb vddb 0 vonr enh enhb ibd vlcm clrh vgood kpc_bias
VIBD  ibn    ibd    0
XBG   vddh vdd 0 vonr enh enhb ibng vlcmg clrhg vgoodg kpc_bias

* ---------------------------------------------------------------------------
* level-shifted controls (static)
* ---------------------------------------------------------------------------
XLLIN vddh vdd 0 vonr clrh slin  slinb  kpc_ls
XLSH  vddh vdd 0 vonr clrh sh    shb    kpc_ls
XLRCM vddh vdd 0 vonr clrh srecm srecmb kpc_ls
XLND  vddh vdd 0 voff clrh nd    ndb    kpc_ls
XLREG vddh vdd 0 voff clrh sreg  sregb  kpc_ls

* ---------------------------------------------------------------------------
* OTA in the continuous clamp
* ---------------------------------------------------------------------------
XDUT  vddho 0 vh vcm ota ibn enh enhb cc kpc_ota
XSW   vddh 0 we re vcm ota vh nd sreg srecm slin slinb sh shb voff cc kpc_hvsw

* electrode load
CDLW  we     tw     120n
RCTW  we     tw     10meg
RSP   tw     tr     2k
CDLR  tr     re     120n
RCTR  tr     re     10meg

* ---------------------------------------------------------------------------
* G probe: second OTA, output held at VCM, input stepped
* ---------------------------------------------------------------------------
VCMG  vcmg   0      0.825
VSTEP inpg   vcmg   0
VHOLD outg   vcmg   0
XG    vddh 0 inpg vcmg outg ibng enh enhb vcmg kpc_ota
COUTG outg   0      20f

.control
set num_threads=1
.include ota_offset_measure.inc
.endc
.end
