* ============================================================================
* idac_wake_record.inc    cell enable and the two IDAC currents
* ============================================================================
* CELLON is high from 20 us to 30 us with 10 ns edges, so it crosses 0.6 V at
* 20.005 us. Each current steps to its first value in the 10 ns before 20 us,
* moves linearly to its final value by 25 us and stops at 30.1 us.
VCELL cellon 0 pwl(0 0 20u 0 20.01u 1.2 30u 1.2 30.01u 0)
RCELL cellon 0 1meg
VHOLDA holda 0 0
IA     0 holda pwl(0 0 19.99u 0 20u {ia_first} 25u {ia_final} 30.1u {ia_final} 30.2u 0)
VHOLDB holdb 0 0
IB     0 holdb pwl(0 0 19.99u 0 20u {ib_first} 25u {ib_final} 30.1u {ib_final} 30.2u 0)
