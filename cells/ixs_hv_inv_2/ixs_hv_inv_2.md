# ixs_hv_inv_2

inverter; supply 3.3 V (VDDH); drive 2. Size 2.88 x 5.04 um (14.52 um2, single height, site IxshiftSite).

![ixs_hv_inv_2](ixs_hv_inv_2.png)

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 9.55 |
| Y | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> Y | 62 | 41 | 44.77 |
| slow | A -> Y | 88 | 58 | 36.74 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.000544 .. 0.00156 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.0389 .. 0.116 nW over 2 input states.

Unit use: unit slots left empty: lv_n x2, lv_p x2 (of 2 units).
