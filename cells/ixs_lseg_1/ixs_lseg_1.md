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
| A | input | VDD | 4.25 |
| SLEEP | input | VDDH | 4.87 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 622 | 578 | 235.68 |
| typ | SLEEP -> X | 208 | 74 | 75.93 |
| slow | A -> X | 1193 | 1093 | 191.25 |
| slow | SLEEP -> X | 330 | 101 | 63.13 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.0882 .. 0.111 nW over 4 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.624 .. 0.754 nW over 4 input states.

Guard ring option: request `guard_ring: true` for ixs_lseg_1_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x3, lv_p x3 (of 5 units).
