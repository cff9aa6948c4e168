# ixs_iso1_2

isolation clamp to 1 (X = A | SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 2. Size 4.32 x 5.04 um (21.77 um2, single height, site IxshiftSite).

![ixs_iso1_2](ixs_iso1_2.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 5.20 |
| SLEEP | input | VDDH | 5.25 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 182 | 476 | 249.51 |
| typ | SLEEP -> X | 184 | 501 | 255.80 |
| slow | A -> X | 284 | 842 | 197.89 |
| slow | SLEEP -> X | 287 | 884 | 203.21 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.00119 .. 0.00177 nW over 4 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.0803 .. 0.122 nW over 4 input states.

Unit use: unit slots left empty: lv_n x4, lv_p x4 (of 4 units).
