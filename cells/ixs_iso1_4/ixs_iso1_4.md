# ixs_iso1_4

isolation clamp to 1 (X = A | SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 4. Size 6.24 x 5.04 um (31.45 um2, single height, site IxshiftSite).

![ixs_iso1_4](ixs_iso1_4.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 5.19 |
| SLEEP | input | VDDH | 5.24 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 184 | 712 | 607.87 |
| typ | SLEEP -> X | 186 | 737 | 614.45 |
| slow | A -> X | 274 | 1255 | 464.31 |
| slow | SLEEP -> X | 278 | 1298 | 469.66 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.0022 .. 0.00253 nW over 4 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.146 .. 0.178 nW over 4 input states.

Unit use: unit slots left empty: lv_n x6, lv_p x6 (of 6 units).
