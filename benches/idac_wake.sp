idac_wake: kpc_idac full scale in the first STIM period after PREP
* ============================================================================
* idac_wake.sp    IDAC full scale one period after its enable
* ============================================================================

* ---------------------------------------------------------------------------
* supplies and reference
* ---------------------------------------------------------------------------
VVDDH    vddh      0         {vddh}
VVDD     vdd       0         {vdd}
IREF     iref      0         10u
RREF     iref      0         10meg

* ---------------------------------------------------------------------------
* sequencer outputs through kit buffers
* ---------------------------------------------------------------------------
* The reference enable rises at the CLK edge that enters PREP (10 us) and the
* cells at the next one (20 us), as the sequencer drives them. STIM lasts one
* period here.
VREF     pref      0         pwl(0 0 10u 0 10.005u {vdd})
VCELL    pcell     0         pwl(0 0 20u 0 20.005u {vdd} 30u {vdd} 30.005u 0)
XBREF    refen pref vdd 0 sg13g2_buf_1
XBCELL   cellon pcell vdd 0 sg13g2_buf_1
RCLR     clrh      0         1k

* ---------------------------------------------------------------------------
* two IDACs, code 63, output held at 0 V and at 2.2 V
* ---------------------------------------------------------------------------
XLRA     vddh vdd 0 refen  clrh enha enhba kpc_ls
XLCA0    vddh vdd 0 cellon clrh a0 ab0 kpc_ls
XLCA1    vddh vdd 0 cellon clrh a1 ab1 kpc_ls
XLCA2    vddh vdd 0 cellon clrh a2 ab2 kpc_ls
XLCA3    vddh vdd 0 cellon clrh a3 ab3 kpc_ls
XLCA4    vddh vdd 0 cellon clrh a4 ab4 kpc_ls
XLCA5    vddh vdd 0 cellon clrh a5 ab5 kpc_ls
XLCA6    vddh vdd 0 cellon clrh a6 ab6 kpc_ls
XIDACA   vddh 0 iref  outa enha enhba a0 a1 a2 a3 a4 a5 a6
+        ab0 ab1 ab2 ab3 ab4 ab5 ab6 kpc_idac
VHOLDA   holda     0         0
RHOLDA   outa      holda     10
CWEA     outa      0         1p

IREFB    irefb     0         10u
RREFB    irefb     0         10meg
XLRB     vddh vdd 0 refen  clrh enhb enhbb kpc_ls
XLCB0    vddh vdd 0 cellon clrh b0 bb0 kpc_ls
XLCB1    vddh vdd 0 cellon clrh b1 bb1 kpc_ls
XLCB2    vddh vdd 0 cellon clrh b2 bb2 kpc_ls
XLCB3    vddh vdd 0 cellon clrh b3 bb3 kpc_ls
XLCB4    vddh vdd 0 cellon clrh b4 bb4 kpc_ls
XLCB5    vddh vdd 0 cellon clrh b5 bb5 kpc_ls
XLCB6    vddh vdd 0 cellon clrh b6 bb6 kpc_ls
XIDACB   vddh 0 irefb outb enhb enhbb b0 b1 b2 b3 b4 b5 b6
+        bb0 bb1 bb2 bb3 bb4 bb5 bb6 kpc_idac
VHOLDB   holdb     0         2.2
RHOLDB   outb      holdb     10
CWEB     outb      0         1p

.control
set num_threads=1
save i(vholda) i(vholdb) refen cellon
tran 5n 32u 0 20n
.include idac_wake_measure.inc
.endc
.end
