# ixs_lsdn_1

3.3 V to 1.2 V level shifter (down-shift; thick oxide only, in a 3.3 V row; X = 0 with VDDH off); supply input 3.3 V (VDDH), output 1.2 V (VDD); drive 1. Size 6.72 x 5.04 um (33.87 um2, single height, site IxshiftSite).

![ixs_lsdn_1](ixs_lsdn_1.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 5.15 |
| X | output | VDD | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 170 | 138 | 186.59 |
| slow | A -> X | 257 | 207 | 150.56 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.00109 .. 0.00111 nW over 2 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.0812 .. 0.0815 nW over 2 input states.

Guard ring option: request `guard_ring: true` for ixs_lsdn_1_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: hv_p x3, lv_n x5, lv_p x5 (of 5 units).
