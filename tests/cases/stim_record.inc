* ============================================================================
* stim_record.inc    electrode and reference enable of two pulses
* ============================================================================
* The reference enable is high from 40 us (PREP) to t_end (the end of STIM).
* V_C rises from 0 at 50 us to vstim at t_end, shared equally by the two
* double layers, holds for 20 us and falls to 0 in 80 us; 260 mV across the
* spread resistance lasts until 1 us after t_end. The second pulse repeats
* the first from t2 and charges to vstim2.
.param t2_stim = {t2 + 10u} t2_end = {t2 + t_end - 40u}
VRE  re 0 0.825
VDR  tr re pwl(0 0 50u 0 {t_end} {vstim/2} {t_end+20u} {vstim/2} {t_end+100u} 0
+ {t2_stim} 0 {t2_end} {vstim2/2} {t2_end+20u} {vstim2/2})
VSP  tw tr pwl(0 0 49.99u 0 50.01u 0.26 {t_end+0.99u} 0.26 {t_end+1.01u} 0
+ {t2_stim-0.01u} 0 {t2_stim+0.01u} 0.26 {t2_end+0.99u} 0.26 {t2_end+1.01u} 0)
VDW  we tw pwl(0 0 50u 0 {t_end} {vstim/2} {t_end+20u} {vstim/2} {t_end+100u} 0
+ {t2_stim} 0 {t2_end} {vstim2/2} {t2_end+20u} {vstim2/2})
RLD  we 0 1meg

.subckt stim_enable
VREF refen 0 pwl(0 0 39.995u 0 40.005u 1.2 {t_end-5n} 1.2 {t_end+5n} 0
+ {t2-5n} 0 {t2+5n} 1.2 {t2_end-5n} 1.2 {t2_end+5n} 0)
RREF refen 0 1meg
.ends
XDUT stim_enable
