# ixs_lsup_4

1.2 V to 3.3 V level shifter (up-shift); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 4. Size 14.40 x 10.08 um (145.15 um2, double height, site IxshiftSite).

![ixs_lsup_4](ixs_lsup_4.png)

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
| typ | A -> X | 518 | 515 | 729.24 |
| slow | A -> X | 980 | 924 | 607.92 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.135 .. 0.188 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 1.36 .. 1.43 nW over 2 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 668 / 647 | 696 / 637 | 723 / 628 |
| tt | 1.20 | 500 / 522 | 518 / 515 | 537 / 509 |
| tt | 1.32 | 401 / 443 | 414 / 437 | 428 / 433 |
| ss | 1.08 | 980 / 924 | 1025 / 911 | 1070 / 901 |
| ss | 1.20 | 722 / 739 | 751 / 730 | 781 / 723 |
| ss | 1.32 | 571 / 622 | 591 / 614 | 612 / 609 |

Guard ring option: none at this size (17.28 um with the ring; its ring's bar keeps LU.d1 (6 um to a contact) up to 12.96 um, docs/request.md).

Unit use: unit slots left empty: hv_p x3, lv_n x11, lv_p x11 (of 14 units).
