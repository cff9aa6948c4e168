# ixs_iso0_2

isolation clamp to 0 (X = A & !SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 2. Size 5.76 x 5.04 um (29.03 um2, single height, site IxshiftSite).

![ixs_iso0_2](ixs_iso0_2.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 5.27 |
| SLEEP | input | VDDH | 5.32 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 206 | 288 | 206.40 |
| typ | SLEEP -> X | 420 | 376 | 328.54 |
| slow | A -> X | 323 | 482 | 164.66 |
| slow | SLEEP -> X | 682 | 627 | 260.68 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.00123 .. 0.00228 nW over 4 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.0931 .. 0.155 nW over 4 input states.

Unit use: unit slots left empty: lv_n x5, lv_p x5 (of 5 units).
