# ixs_lseg_4

1.2 V to 3.3 V level shifter with isolation (X = A & !SLEEP, SLEEP on VDDH, active high; holds X = 0 with VDD off); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 4. Size 18.24 x 10.08 um (183.86 um2, double height, site IxshiftSite).

![ixs_lseg_4](ixs_lseg_4.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.24 |
| SLEEP | input | VDDH | 13.91 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 627 | 538 | 828.57 |
| typ | SLEEP -> X | 148 | 71 | 280.70 |
| slow | A -> X | 1198 | 968 | 681.29 |
| slow | SLEEP -> X | 229 | 97 | 232.69 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.13 .. 0.189 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 1.26 .. 1.51 nW over 4 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 804 / 676 | 839 / 665 | 875 / 655 |
| tt | 1.20 | 608 / 546 | 627 / 538 | 650 / 531 |
| tt | 1.32 | 494 / 462 | 506 / 456 | 520 / 452 |
| ss | 1.08 | 1198 / 968 | 1256 / 953 | 1316 / 940 |
| ss | 1.20 | 889 / 774 | 923 / 764 | 961 / 756 |
| ss | 1.32 | 712 / 651 | 732 / 642 | 756 / 636 |

Guard ring option: none at this size (21.12 um with the ring; its ring's bar keeps LU.d1 (6 um to a contact) up to 12.96 um, docs/request.md).

Unit use: unit slots left empty: hv_p x3, lv_n x15, lv_p x15 (of 18 units).
