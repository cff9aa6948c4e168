# ixs_iso0_4

isolation clamp to 0 (X = A & !SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 4. Size 7.68 x 5.04 um (38.71 um2, single height, site IxshiftSite).

![ixs_iso0_4](ixs_iso0_4.png)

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
| typ | A -> X | 230 | 417 | 464.68 |
| typ | SLEEP -> X | 452 | 491 | 597.35 |
| slow | A -> X | 351 | 699 | 358.71 |
| slow | SLEEP -> X | 726 | 821 | 462.43 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.00199 .. 0.0033 nW over 4 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.149 .. 0.222 nW over 4 input states.

Unit use: unit slots left empty: lv_n x7, lv_p x7 (of 7 units).
