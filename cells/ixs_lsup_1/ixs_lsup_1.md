# ixs_lsup_1

1.2 V to 3.3 V level shifter (up-shift); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 1. Size 5.28 x 10.08 um (53.22 um2, double height, site IxshiftSite).

![ixs_lsup_1](ixs_lsup_1.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.25 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 546 | 570 | 232.87 |
| slow | A -> X | 1054 | 1078 | 191.66 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.0888 .. 0.111 nW over 2 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.652 .. 0.723 nW over 2 input states.

Guard ring option: request `guard_ring: true` for ixs_lsup_1_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x2, lv_p x2 (of 4 units).
