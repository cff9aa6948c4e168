# ixs_iso0_2

isolation clamp to 0 (X = A & !SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 2. Size 7.68 x 5.04 um (38.71 um2, single height, site IxshiftSite).

![ixs_iso0_2](ixs_iso0_2.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 9.83 |
| SLEEP | input | VDDH | 5.16 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 142 | 130 | 215.48 |
| typ | SLEEP -> X | 284 | 235 | 397.10 |
| slow | A -> X | 213 | 193 | 174.34 |
| slow | SLEEP -> X | 433 | 347 | 317.90 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00239 .. 0.00395 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.174 .. 0.289 nW over 4 input states.

Guard ring option: request `guard_ring: true` for ixs_iso0_2_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x7, lv_p x7 (of 7 units).
