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
| typ | A -> X | 176 | 142 | 186.75 |
| slow | A -> X | 266 | 212 | 150.54 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00109 .. 0.00111 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.0812 .. 0.0815 nW over 2 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 192 / 154 | 172 / 142 | 157 / 132 |
| tt | 1.20 | 197 / 154 | 176 / 142 | 161 / 132 |
| tt | 1.32 | 202 / 154 | 180 / 142 | 164 / 132 |
| ss | 1.08 | 266 / 212 | 238 / 195 | 217 / 181 |
| ss | 1.20 | 273 / 212 | 244 / 195 | 222 / 182 |
| ss | 1.32 | 281 / 212 | 250 / 195 | 227 / 182 |

Guard ring option: request `guard_ring: true` for ixs_lsdn_1_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: hv_p x3, lv_n x5, lv_p x5 (of 5 units).
