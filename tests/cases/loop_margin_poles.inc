* ============================================================================
* loop_margin_poles.inc    loop gain with two real poles
* ============================================================================
* -v(avh)/v(ainp) = k / ((1 + s R1 C1) (1 + s R2 C2)), with poles at
* 159.15 Hz and 159.15 kHz. The deck sets k.
VINJ ainp 0  dc 0 ac 1
EK   b    0  ainp 0 {-k}
R1   b    c  1k
C1   c    0  1u
EB   d    0  c 0 1
R2   d    avh 1k
C2   avh  0  1n
