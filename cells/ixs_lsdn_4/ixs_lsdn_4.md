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
| typ | A -> X | 142 | 134 | 606.68 |
| slow | A -> X | 208 | 199 | 483.49 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.00358 .. 0.00408 nW over 2 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.266 .. 0.303 nW over 2 input states.

Guard ring option: none at this size (19.68 um with the ring; a ring's uncontacted bar keeps LU.d1 up to 12.96 um, docs/request.md).

Unit use: unit slots left empty: hv_p x9, lv_n x16, lv_p x16 (of 16 units).
