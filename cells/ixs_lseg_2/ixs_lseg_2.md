# ixs_lseg_2

1.2 V to 3.3 V level shifter with isolation (X = A & !SLEEP, SLEEP on VDDH, active high; holds X = 0 with VDD off); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 2. Size 10.08 x 10.08 um (101.61 um2, double height, site IxshiftSite).

![ixs_lseg_2](ixs_lseg_2.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.24 |
| SLEEP | input | VDDH | 4.67 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 594 | 717 | 486.82 |
| typ | SLEEP -> X | 199 | 114 | 142.06 |
| slow | A -> X | 1116 | 1390 | 405.96 |
| slow | SLEEP -> X | 309 | 158 | 116.83 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.089 .. 0.114 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.707 .. 0.877 nW over 4 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 751 / 927 | 771 / 918 | 794 / 911 |
| tt | 1.20 | 585 / 723 | 594 / 717 | 607 / 712 |
| tt | 1.32 | 488 / 598 | 491 / 593 | 497 / 589 |
| ss | 1.08 | 1116 / 1390 | 1154 / 1379 | 1196 / 1370 |
| ss | 1.20 | 857 / 1068 | 875 / 1059 | 898 / 1053 |
| ss | 1.32 | 706 / 871 | 714 / 864 | 727 / 859 |

Guard ring option: request `guard_ring: true` for ixs_lseg_2_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: hv_p x1, lv_n x7, lv_p x7 (of 9 units).
