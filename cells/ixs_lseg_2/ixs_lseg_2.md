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
| A | input | VDD | 4.25 |
| SLEEP | input | VDDH | 4.67 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 585 | 709 | 486.65 |
| typ | SLEEP -> X | 197 | 107 | 142.10 |
| slow | A -> X | 1103 | 1382 | 409.31 |
| slow | SLEEP -> X | 306 | 148 | 116.78 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.089 .. 0.114 nW over 4 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.707 .. 0.877 nW over 4 input states.

Guard ring option: request `guard_ring: true` for ixs_lseg_2_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: hv_p x1, lv_n x7, lv_p x7 (of 9 units).
