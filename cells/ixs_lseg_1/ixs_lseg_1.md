# ixs_lseg_1

1.2 V to 3.3 V level shifter with isolation (X = A & !SLEEP, SLEEP on VDDH, active high; holds X = 0 with VDD off); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 1. Size 6.24 x 10.08 um (62.90 um2, double height, site IxshiftSite).

![ixs_lseg_1](ixs_lseg_1.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.24 |
| SLEEP | input | VDDH | 4.87 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 631 | 585 | 235.67 |
| typ | SLEEP -> X | 210 | 80 | 75.85 |
| slow | A -> X | 1207 | 1104 | 191.27 |
| slow | SLEEP -> X | 332 | 111 | 63.16 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.0882 .. 0.111 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.624 .. 0.754 nW over 4 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 803 / 747 | 824 / 737 | 848 / 728 |
| tt | 1.20 | 621 / 593 | 631 / 585 | 644 / 580 |
| tt | 1.32 | 515 / 498 | 518 / 492 | 525 / 487 |
| ss | 1.08 | 1207 / 1104 | 1245 / 1089 | 1288 / 1077 |
| ss | 1.20 | 918 / 863 | 938 / 852 | 962 / 844 |
| ss | 1.32 | 752 / 714 | 760 / 705 | 774 / 698 |

Guard ring option: request `guard_ring: true` for ixs_lseg_1_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x3, lv_p x3 (of 5 units).
