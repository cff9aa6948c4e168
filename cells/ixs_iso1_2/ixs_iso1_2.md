# ixs_iso1_2

isolation clamp to 1 (X = A | SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 2. Size 7.20 x 5.04 um (36.29 um2, single height, site IxshiftSite).

![ixs_iso1_2](ixs_iso1_2.png)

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
| typ | A -> X | 115 | 187 | 225.60 |
| typ | SLEEP -> X | 128 | 211 | 270.30 |
| slow | A -> X | 167 | 290 | 181.93 |
| slow | SLEEP -> X | 185 | 328 | 218.66 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00101 .. 0.00265 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.109 .. 0.2 nW over 4 input states.

Guard ring option: request `guard_ring: true` for ixs_iso1_2_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x6, lv_p x6 (of 6 units).
