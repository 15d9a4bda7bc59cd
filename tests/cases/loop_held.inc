* ============================================================================
* loop_held.inc    held error r + a p^(n-1) in clamp period n
* ============================================================================
* S_H tracks from the start of each period to 1 us, where the error sits
* 0.2 V high so that a read inside the window shows. The held value follows
* from 1.001 us to the end of the period.
VCM  vcm 0 {cm}
VBVH bvh 0 pwl(
+ 0       {cm+0.2}           1u     {cm+0.2}
+ 1.001u  {cm+r+a}           10u    {cm+r+a}
+ 10.001u {cm+0.2}           11u    {cm+0.2}
+ 11.001u {cm+r+a*p}         20u    {cm+r+a*p}
+ 20.001u {cm+0.2}           21u    {cm+0.2}
+ 21.001u {cm+r+a*p*p}      30u    {cm+r+a*p*p}
+ 30.001u {cm+0.2}           31u    {cm+0.2}
+ 31.001u {cm+r+a*p*p*p}      40u    {cm+r+a*p*p*p}
+ 40.001u {cm+0.2}           41u    {cm+0.2}
+ 41.001u {cm+r+a*p*p*p*p}      42u    {cm+r+a*p*p*p*p})
RBVH bvh 0 1meg
