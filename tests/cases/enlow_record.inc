* ============================================================================
* enlow_record.inc    electrode, HOLD_EN and OFF switches with EN low
* ============================================================================
* V_C is shared equally by the two double layers, with 50 mV across the
* spread resistance. It reaches 0.2 V at the end of STIM (150 us), holds to
* 170 us, falls to vc_en when EN falls at en_fall and to 0.1 V 10 us
* later, and rests at vend from 400 us. HOLD_EN rises at t_hold and falls at
* t_off. S_IDLE and S_RECM rise from 1 us after EN to sidle and srecm 40 us
* later.
VRE  re 0 0.825
VDR  tr re pwl(0 0 50u 0 150u 0.1 170u 0.1 {en_fall} {vc_en/2} {en_fall+10u} 0.05
+ 400u {vend/2} 800u {vend/2})
VSP  tw tr 0.05
VDW  we tw pwl(0 0 50u 0 150u 0.1 170u 0.1 {en_fall} {vc_en/2} {en_fall+10u} 0.05
+ 400u {vend/2} 800u {vend/2})
RLD  we 0 1meg

.subckt enlow_nodes
VHOLD hold_en 0 pwl(0 0 {t_hold-5n} 0 {t_hold+5n} 1.2 {t_off-5n} 1.2 {t_off+5n} 0)
RHOLD hold_en 0 1meg
VIDL sidle_h 0 pwl(0 0 {en_fall+1u} 0 {en_fall+41u} {sidle})
RIDL sidle_h 0 1meg
VRCM srecm_h 0 pwl(0 0 {en_fall+1u} 0 {en_fall+41u} {srecm})
RRCM srecm_h 0 1meg
.ends
XDUT enlow_nodes
