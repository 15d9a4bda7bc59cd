* ============================================================================
* shutdown_supplies.inc    supply loads with EN low
* ============================================================================
* Both supplies carry a start-up current of tens of microamperes until 20 us,
* then ih and il.
VDDH vddh 0 3.3
VDD  vdd  0 1.2
IH   vddh 0 pwl(0 50u 19.9u 50u 20u {ih} 40u {ih})
IL   vdd  0 pwl(0 20u 19.9u 20u 20u {il} 40u {il})
