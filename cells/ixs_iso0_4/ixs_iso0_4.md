# ixs_iso0_4

isolation clamp to 0 (X = A & !SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 4. Size 9.60 x 5.04 um (48.38 um2, single height, site IxshiftSite).

![ixs_iso0_4](ixs_iso0_4.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 9.84 |
| SLEEP | input | VDDH | 5.16 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 172 | 160 | 396.71 |
| typ | SLEEP -> X | 314 | 262 | 580.82 |
| slow | A -> X | 253 | 240 | 313.56 |
| slow | SLEEP -> X | 477 | 392 | 459.51 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00395 .. 0.0045 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.289 .. 0.328 nW over 4 input states.

Guard ring option: request `guard_ring: true` for ixs_iso0_4_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x9, lv_p x9 (of 9 units).
