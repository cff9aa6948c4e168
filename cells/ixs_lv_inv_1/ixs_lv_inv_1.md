# ixs_lv_inv_1

inverter; supply 1.2 V (VDD); drive 1. Size 1.92 x 5.04 um (9.68 um2, single height, site IxshiftSite).

![ixs_lv_inv_1](ixs_lv_inv_1.png)

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.08 |
| Y | output | VDD | - |
| VDD, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> Y | 53 | 50 | 4.17 |
| slow | A -> Y | 74 | 71 | 3.62 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.0368 .. 0.0494 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.123 .. 0.421 nW over 2 input states.

Unit use: unit slots left empty: hv_n x1, hv_p x1 (of 1 units).
