* ============================================================================
* channel_supplies.inc    supply loads, HOLD_EN and node x of a channel run
* ============================================================================
* HOLD_EN rises at t0 = 170 us and falls at 970 us. VDDH carries ih0 before
* t0, ih1 for 300 us, ih2 for the next 300 us and ih0 again from 770 us; VDD
* carries il throughout.
VDDH vddh 0 3.3
VDD  vdd  0 1.2
IH   vddh 0 pwl(0 {ih0} 169.995u {ih0} 170.005u {ih1} 469.995u {ih1} 470.005u {ih2}
+ 769.995u {ih2} 770.005u {ih0} 1000u {ih0})
IL   vdd  0 {il}

.subckt channel_ota_node
VX x 0 pwl(0 0.8 100u {x1} 200u 0.8 900u {x2} 1000u 0.9)
RX x 0 1meg
.ends

.subckt channel_nodes
VHOLD hold_en 0 pwl(0 0 169.995u 0 170.005u 1.2 969.995u 1.2 970.005u 0)
RHOLD hold_en 0 1meg
XOTA channel_ota_node
.ends
XDUT channel_nodes
