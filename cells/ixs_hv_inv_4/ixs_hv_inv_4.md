# ixs_hv_inv_4

inverter; supply 3.3 V (VDDH); drive 4. Size 4.80 x 5.04 um (24.19 um2, single height, site IxshiftSite).

![ixs_hv_inv_4](ixs_hv_inv_4.png)

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 19.09 |
| Y | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> Y | 50 | 33 | 87.41 |
| slow | A -> Y | 70 | 47 | 69.98 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00109 .. 0.00313 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.0777 .. 0.231 nW over 2 input states.

Unit use: unit slots left empty: lv_n x4, lv_p x4 (of 4 units).
