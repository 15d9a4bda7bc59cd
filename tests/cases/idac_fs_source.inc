* ============================================================================
* idac_fs_source.inc    full-scale current with known ends
* ============================================================================
* The current into IOUT runs linearly from i0 at HOLD = -11 mV to i1 at
* 2.196 V, which takes in every sweep point with IOUT inside 0 to 2.2 V and
* the nearest one outside at either end. Further out it jumps to 700 uA
* below and 560 uA above, where no point may count.
VHOLD hold 0 0
RHOLD iout hold 10
BIDAC 0 iout i = pwl(v(hold), -0.02, 700u, -0.011, {i0}, 2.196, {i1}, 2.2, 560u, 2.22, 560u)
