# ixs_lsup_2

1.2 V to 3.3 V level shifter (up-shift); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 2. Size 7.20 x 10.08 um (72.58 um2, double height, site IxshiftSite).

![ixs_lsup_2](ixs_lsup_2.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.24 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 503 | 636 | 369.36 |
| slow | A -> X | 961 | 1219 | 316.06 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.0901 .. 0.113 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.741 .. 0.815 nW over 2 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 649 / 818 | 676 / 810 | 703 / 804 |
| tt | 1.20 | 485 / 641 | 503 / 636 | 521 / 632 |
| tt | 1.32 | 389 / 532 | 401 / 528 | 414 / 524 |
| ss | 1.08 | 961 / 1219 | 1005 / 1209 | 1049 / 1202 |
| ss | 1.20 | 707 / 940 | 735 / 933 | 764 / 928 |
| ss | 1.32 | 558 / 770 | 577 / 763 | 597 / 760 |

Guard ring option: request `guard_ring: true` for ixs_lsup_2_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x4, lv_p x4 (of 6 units).
