# ixs_lsdn_2

3.3 V to 1.2 V level shifter (down-shift; thick oxide only, in a 3.3 V row; X = 0 with VDDH off); supply input 3.3 V (VDDH), output 1.2 V (VDD); drive 2. Size 10.08 x 5.04 um (50.80 um2, single height, site IxshiftSite).

![ixs_lsdn_2](ixs_lsdn_2.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 9.76 |
| X | output | VDD | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 144 | 125 | 321.26 |
| slow | A -> X | 214 | 185 | 257.21 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00217 .. 0.00219 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.161 .. 0.162 nW over 2 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 156 / 136 | 141 / 125 | 130 / 117 |
| tt | 1.20 | 159 / 136 | 144 / 125 | 132 / 117 |
| tt | 1.32 | 163 / 135 | 146 / 125 | 134 / 117 |
| ss | 1.08 | 214 / 185 | 192 / 170 | 177 / 159 |
| ss | 1.20 | 218 / 184 | 196 / 170 | 180 / 159 |
| ss | 1.32 | 223 / 183 | 200 / 170 | 183 / 159 |

Guard ring option: request `guard_ring: true` for ixs_lsdn_2_gr, the same circuit inside a p+ substrate ring on its own pin SUB (tie it to VSS in the block); size and bench in reports/library.md and reports/ring.md.

Unit use: unit slots left empty: hv_p x5, lv_n x9, lv_p x9 (of 9 units).
