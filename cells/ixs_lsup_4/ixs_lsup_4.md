# ixs_lsup_4

1.2 V to 3.3 V level shifter (up-shift); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 4. Size 14.40 x 10.08 um (145.15 um2, double height, site IxshiftSite).

![ixs_lsup_4](ixs_lsup_4.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.24 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 507 | 506 | 728.35 |
| slow | A -> X | 965 | 913 | 607.17 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.135 .. 0.188 nW over 2 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 1.36 .. 1.43 nW over 2 input states.

Guard ring option: none at this size (17.28 um with the ring; a ring's uncontacted bar keeps LU.d1 up to 12.96 um, docs/request.md).

Unit use: unit slots left empty: hv_p x3, lv_n x11, lv_p x11 (of 14 units).
