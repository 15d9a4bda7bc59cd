* ============================================================================
* loop_held_long.inc    held errors of a run to 192 us
* ============================================================================
* Period n (from 0) holds r + a p^n up to period 14 and r + dn from period 15
* on. S_H tracks from the start of each period to 1 us, where the error sits
* 0.2 V high so that a read inside the window shows.
VCM  vcm 0 {cm}
VBVH bvh 0 pwl(
+ 0       {cm+0.2}  1u    {cm+0.2}  1.001u   {cm+r+a}                             10u   {cm+r+a}
+ 10u     {cm+0.2}  11u   {cm+0.2}  11.001u  {cm+r+a*p}                           20u   {cm+r+a*p}
+ 20u     {cm+0.2}  21u   {cm+0.2}  21.001u  {cm+r+a*p*p}                         30u   {cm+r+a*p*p}
+ 30u     {cm+0.2}  31u   {cm+0.2}  31.001u  {cm+r+a*p*p*p}                       40u   {cm+r+a*p*p*p}
+ 40u     {cm+0.2}  41u   {cm+0.2}  41.001u  {cm+r+a*p*p*p*p}                     50u   {cm+r+a*p*p*p*p}
+ 50u     {cm+0.2}  51u   {cm+0.2}  51.001u  {cm+r+a*p*p*p*p*p}                   60u   {cm+r+a*p*p*p*p*p}
+ 60u     {cm+0.2}  61u   {cm+0.2}  61.001u  {cm+r+a*p*p*p*p*p*p}                 70u   {cm+r+a*p*p*p*p*p*p}
+ 70u     {cm+0.2}  71u   {cm+0.2}  71.001u  {cm+r+a*p*p*p*p*p*p*p}               80u   {cm+r+a*p*p*p*p*p*p*p}
+ 80u     {cm+0.2}  81u   {cm+0.2}  81.001u  {cm+r+a*p*p*p*p*p*p*p*p}             90u   {cm+r+a*p*p*p*p*p*p*p*p}
+ 90u     {cm+0.2}  91u   {cm+0.2}  91.001u  {cm+r+a*p*p*p*p*p*p*p*p*p}           100u  {cm+r+a*p*p*p*p*p*p*p*p*p}
+ 100u    {cm+0.2}  101u  {cm+0.2}  101.001u {cm+r+a*p*p*p*p*p*p*p*p*p*p}         110u  {cm+r+a*p*p*p*p*p*p*p*p*p*p}
+ 110u    {cm+0.2}  111u  {cm+0.2}  111.001u {cm+r+a*p*p*p*p*p*p*p*p*p*p*p}       120u  {cm+r+a*p*p*p*p*p*p*p*p*p*p*p}
+ 120u    {cm+0.2}  121u  {cm+0.2}  121.001u {cm+r+a*p*p*p*p*p*p*p*p*p*p*p*p}     130u  {cm+r+a*p*p*p*p*p*p*p*p*p*p*p*p}
+ 130u    {cm+0.2}  131u  {cm+0.2}  131.001u {cm+r+a*p*p*p*p*p*p*p*p*p*p*p*p*p}   140u  {cm+r+a*p*p*p*p*p*p*p*p*p*p*p*p*p}
+ 140u    {cm+0.2}  141u  {cm+0.2}  141.001u {cm+r+a*p*p*p*p*p*p*p*p*p*p*p*p*p*p} 150u  {cm+r+a*p*p*p*p*p*p*p*p*p*p*p*p*p*p}
+ 150u    {cm+0.2}  151u  {cm+0.2}  151.001u {cm+r+d15}                           160u  {cm+r+d15}
+ 160u    {cm+0.2}  161u  {cm+0.2}  161.001u {cm+r+d16}                           170u  {cm+r+d16}
+ 170u    {cm+0.2}  171u  {cm+0.2}  171.001u {cm+r+d17}                           180u  {cm+r+d17}
+ 180u    {cm+0.2}  181u  {cm+0.2}  181.001u {cm+r+d18}                           190u  {cm+r+d18}
+ 190u    {cm+0.2}  191u  {cm+0.2}  191.001u {cm+r+d19}                           192u  {cm+r+d19})
RBVH bvh 0 1meg
