* ============================================================================
* pulses_record.inc    HOLD_EN and TRIP of two pulses in a row
* ============================================================================
* Recovery starts at 90 us and 380 us and ends 200 us later. TRIP rises
* trip1 and trip2 after each start and clears when the next STIM begins
* (310 us), with 10 ns edges.
.subckt pulses_hold
VHOLD hold_en 0 pwl(0 0 89.995u 0 90.005u 1.2 289.995u 1.2 290.005u 0
+ 379.995u 0 380.005u 1.2 579.995u 1.2 580.005u 0)
RHOLD hold_en 0 1meg
.ends
XDUT pulses_hold

VTRIP trip 0 pwl(0 0 {90u+trip1-5n} 0 {90u+trip1+5n} 1.2 309.995u 1.2 310.005u 0
+ {380u+trip2-5n} 0 {380u+trip2+5n} 1.2 700u 1.2)
RTRIP trip 0 1meg
