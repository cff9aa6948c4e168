# ixs_lsup_2

1.2 V to 3.3 V level shifter (up-shift); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 2. Size 7.20 x 10.08 um (72.58 um2, double height, site IxshiftSite).

![ixs_lsup_2](ixs_lsup_2.png)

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
| typ | A -> X | 493 | 628 | 369.34 |
| slow | A -> X | 948 | 1208 | 316.10 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.0901 .. 0.113 nW over 2 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.741 .. 0.815 nW over 2 input states.

Guard ring option: request `guard_ring: true` for ixs_lsup_2_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: lv_n x4, lv_p x4 (of 6 units).
