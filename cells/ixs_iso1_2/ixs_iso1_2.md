# ixs_iso1_2

isolation clamp to 1 (X = A | SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 2. Size 6.72 x 5.04 um (33.87 um2, single height, site IxshiftSite).

![ixs_iso1_2](ixs_iso1_2.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 10.02 |
| SLEEP | input | VDDH | 9.98 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 165 | 326 | 246.77 |
| typ | SLEEP -> X | 167 | 358 | 262.94 |
| slow | A -> X | 264 | 575 | 200.30 |
| slow | SLEEP -> X | 266 | 628 | 214.03 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.00137 .. 0.00278 nW over 4 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.0941 .. 0.188 nW over 4 input states.

Unit use: unit slots left empty: lv_n x6, lv_p x6 (of 6 units).
