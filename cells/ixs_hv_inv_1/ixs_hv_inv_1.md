# ixs_hv_inv_1

inverter; supply 3.3 V (VDDH); drive 1. Size 1.92 x 5.04 um (9.68 um2, single height, site IxshiftSite).

![ixs_hv_inv_1](ixs_hv_inv_1.png)

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 4.92 |
| Y | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> Y | 87 | 58 | 28.32 |
| slow | A -> Y | 128 | 80 | 23.89 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.000277 .. 0.000783 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.0196 .. 0.0582 nW over 2 input states.

Unit use: unit slots left empty: lv_n x1, lv_p x1 (of 1 units).
