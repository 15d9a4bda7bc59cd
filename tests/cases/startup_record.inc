* ============================================================================
* startup_record.inc    enables, bias currents and clear at start-up
* ============================================================================
* EN of the ramp copy crosses 0.6 V at 6 us and that of the late copy at
* 40.005 us. Current a rises in 2 us to 1.2 ia_fin and falls to ia_fin in
* fall_a, so it enters the 2 % band 2 us + 0.9 fall_a after its EN. Current b
* rises to ib_fin in rise_b and enters the band 0.98 rise_b after its EN.
VENA ena 0 pwl(0 0 1u 0 11u 1.2)
VENB enb 0 pwl(0 0 40u 0 40.01u 1.2)
VMA  iba 0 0
IA   iba 0 pwl(0 0 6u 0 8u {1.2*ia_fin} {8u+fall_a} {ia_fin} 100u {ia_fin})
VMB  ibb 0 0
IB   ibb 0 pwl(0 0 40.005u 0 {40.005u+rise_b} {ib_fin} 100u {ib_fin})

* VDDC ramps 1.2 V in 60 us from 15 us, 0.02 V a microsecond. The clear
* falls at tgood and the flip-test output rises at tflip, after a glitch at
* 5 us while VDDH ramps.
VDDH vddh  0 pwl(0 0 1u 0 11u 3.3)
VDDC vddc  0 pwl(0 0 15u 0 75u 1.2)
VCLR clrhc 0 pwl(0 0 1u 0 11u 3.3 {tgood-10n} 3.3 {tgood+10n} 0)
VFLP flipc 0 pwl(0 0 5u 0 5.01u 3.3 5.5u 3.3 5.51u 0 {tflip-10n} 0 {tflip+10n} 3.3)
