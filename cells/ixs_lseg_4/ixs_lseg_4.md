# ixs_lseg_4

1.2 V to 3.3 V level shifter with isolation (X = A & !SLEEP, SLEEP on VDDH, active high; holds X = 0 with VDD off); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 4. Size 18.24 x 10.08 um (183.86 um2, double height, site IxshiftSite).

![ixs_lseg_4](ixs_lseg_4.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.24 |
| SLEEP | input | VDDH | 13.91 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 616 | 531 | 833.44 |
| typ | SLEEP -> X | 144 | 65 | 280.42 |
| slow | A -> X | 1183 | 956 | 680.61 |
| slow | SLEEP -> X | 224 | 89 | 232.52 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.13 .. 0.189 nW over 4 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 1.26 .. 1.51 nW over 4 input states.

Guard ring option: none at this size (21.12 um with the ring; a ring's uncontacted bar keeps LU.d1 up to 12.96 um, docs/request.md).

Unit use: unit slots left empty: hv_p x3, lv_n x15, lv_p x15 (of 18 units).
