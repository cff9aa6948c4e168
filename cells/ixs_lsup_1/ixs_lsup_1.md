# ixs_lsup_1

1.2 V to 3.3 V level shifter (up-shift); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 1. Size 5.28 x 10.08 um (53.22 um2, double height, site IxshiftSite).

![ixs_lsup_1](ixs_lsup_1.png)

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
| typ | A -> X | 555 | 577 | 232.83 |
| slow | A -> X | 1068 | 1089 | 191.71 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.0888 .. 0.111 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.652 .. 0.723 nW over 2 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 715 / 737 | 740 / 728 | 767 / 721 |
| tt | 1.20 | 539 / 584 | 555 / 577 | 572 / 572 |
| tt | 1.32 | 436 / 489 | 446 / 484 | 458 / 479 |
| ss | 1.08 | 1068 / 1089 | 1111 / 1077 | 1154 / 1068 |
| ss | 1.20 | 793 / 849 | 819 / 840 | 847 / 833 |
| ss | 1.32 | 632 / 702 | 649 / 694 | 667 / 688 |

Guard ring option: request `guard_ring: true` for ixs_lsup_1_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x2, lv_p x2 (of 4 units).
