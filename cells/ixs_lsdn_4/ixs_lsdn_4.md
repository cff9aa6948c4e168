# ixs_lsdn_4

3.3 V to 1.2 V level shifter (down-shift; thick oxide only, in a 3.3 V row; X = 0 with VDDH off); supply input 3.3 V (VDDH), output 1.2 V (VDD); drive 4. Size 16.80 x 5.04 um (84.67 um2, single height, site IxshiftSite).

![ixs_lsdn_4](ixs_lsdn_4.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 14.53 |
| X | output | VDD | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 148 | 140 | 608.97 |
| slow | A -> X | 216 | 207 | 484.43 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00358 .. 0.00408 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.266 .. 0.303 nW over 2 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 160 / 152 | 146 / 140 | 136 / 131 |
| tt | 1.20 | 163 / 151 | 148 / 140 | 137 / 131 |
| tt | 1.32 | 165 / 150 | 150 / 139 | 139 / 130 |
| ss | 1.08 | 216 / 207 | 196 / 191 | 181 / 179 |
| ss | 1.20 | 220 / 205 | 199 / 190 | 183 / 178 |
| ss | 1.32 | 224 / 204 | 202 / 189 | 186 / 177 |

Guard ring option: none at this size (19.68 um with the ring; its ring's bar keeps LU.d1 (6 um to a contact) up to 12.96 um, docs/request.md).

Unit use: unit slots left empty: hv_p x9, lv_n x16, lv_p x16 (of 16 units).
