# ixs_iso1_4

isolation clamp to 1 (X = A | SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 4. Size 9.12 x 5.04 um (45.96 um2, single height, site IxshiftSite).

![ixs_iso1_4](ixs_iso1_4.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 9.69 |
| SLEEP | input | VDDH | 9.57 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 133 | 246 | 429.41 |
| typ | SLEEP -> X | 146 | 270 | 475.04 |
| slow | A -> X | 187 | 385 | 337.77 |
| slow | SLEEP -> X | 205 | 422 | 374.75 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00155 .. 0.00422 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.148 .. 0.309 nW over 4 input states.

Guard ring option: request `guard_ring: true` for ixs_iso1_4_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x8, lv_p x8 (of 8 units).
