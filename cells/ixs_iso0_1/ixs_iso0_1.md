# ixs_iso0_1

isolation clamp to 0 (X = A & !SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 1. Size 5.28 x 5.04 um (26.61 um2, single height, site IxshiftSite).

![ixs_iso0_1](ixs_iso0_1.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 5.09 |
| SLEEP | input | VDDH | 5.15 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 172 | 150 | 115.59 |
| typ | SLEEP -> X | 258 | 216 | 210.32 |
| slow | A -> X | 260 | 224 | 94.35 |
| slow | SLEEP -> X | 393 | 324 | 170.27 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00134 .. 0.00212 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.0973 .. 0.155 nW over 4 input states.

Guard ring option: request `guard_ring: true` for ixs_iso0_1_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x4, lv_p x4 (of 4 units).
