# ixs_iso1_1

isolation clamp to 1 (X = A | SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 1. Size 3.84 x 5.04 um (19.35 um2, single height, site IxshiftSite).

![ixs_iso1_1](ixs_iso1_1.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 5.03 |
| SLEEP | input | VDDH | 5.04 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 145 | 219 | 123.75 |
| typ | SLEEP -> X | 157 | 239 | 142.32 |
| slow | A -> X | 214 | 341 | 100.80 |
| slow | SLEEP -> X | 230 | 373 | 115.94 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.000508 .. 0.00133 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.0551 .. 0.1 nW over 4 input states.

Guard ring option: request `guard_ring: true` for ixs_iso1_1_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x3, lv_p x3 (of 3 units).
