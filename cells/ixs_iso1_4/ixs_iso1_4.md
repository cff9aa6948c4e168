# ixs_iso1_4

isolation clamp to 1 (X = A | SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 4. Size 8.64 x 5.04 um (43.55 um2, single height, site IxshiftSite).

![ixs_iso1_4](ixs_iso1_4.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 10.03 |
| SLEEP | input | VDDH | 9.99 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 148 | 442 | 495.73 |
| typ | SLEEP -> X | 150 | 474 | 511.99 |
| slow | A -> X | 227 | 781 | 391.98 |
| slow | SLEEP -> X | 230 | 834 | 405.62 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.00238 .. 0.00354 nW over 4 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.16 .. 0.244 nW over 4 input states.

Unit use: unit slots left empty: lv_n x8, lv_p x8 (of 8 units).
