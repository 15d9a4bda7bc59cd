switches: on-resistance of the electrode switches at their working currents
* ============================================================================
* switches.sp    slewing path and electrode switch resistances
* ============================================================================

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
VDDH  vddh   0      {vddh}
VDD   vdd    0      {vdd}
VCMS  vcms   0      0.825
RCMS  vcms   vcm    10
CCMS  vcm    0      100n

* ---------------------------------------------------------------------------
* level-shifted controls (static)
* ---------------------------------------------------------------------------
* Each gate comes through its own kpc_ls from a 1.2 V logic level, as in the
* channel; the clear is held inactive.
RON   vdd    von    1k
ROFF  voff   0      1k
RCLR  clrh   0      1k
XLND  vddh vdd 0 von  clrh nd    ndb    kpc_ls
XLRCM vddh vdd 0 von  clrh srecm srecmb kpc_ls
XLIDL vddh vdd 0 von  clrh sidle sidleb kpc_ls
XLREG vddh vdd 0 von  clrh sreg  sregb  kpc_ls
XLOFF vddh vdd 0 voff clrh soff  soffb  kpc_ls

* ---------------------------------------------------------------------------
* slewing path: ND on WE, S_RECM on RE
* ---------------------------------------------------------------------------
* 0.55 mA is the mean slewing current from V_C = 0.65 V to the trip.
XSWA  vddh 0 awe are vcm aota avh nd soff srecm soff soffb soff soffb soff acc
+ kpc_hvsw
ISLA  vddh   awe    0.55m
ISLB  are    0      0.55m

* ---------------------------------------------------------------------------
* IDLE and stimulus paths: S_IDLE on WE, S_REG on RE
* ---------------------------------------------------------------------------
* 0.3 mA is the passive recharge current at V_C = 0.65 V, 0.13 mA the bench
* stimulus.
XSWB  vddh 0 bwe bre vcm bota bvh soff sreg soff soff soffb soff soffb sidle bcc
+ kpc_hvsw
ISLC  vddh   bwe    0.3m
ISLD  vddh   bre    0.13m
COTA  aota   0      20f
COTB  bota   0      20f

* C_H and the OTA side of the open S_LIN have no DC path
.option rshunt=1e12

.control
set num_threads=1
op
.include switches_measure.inc
.endc
.end
