# ixs_lv_inv_4

inverter; supply 1.2 V (VDD); drive 4. Size 4.80 x 5.04 um (24.19 um2, single height, site IxshiftSite).

![ixs_lv_inv_4](ixs_lv_inv_4.png)

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 15.69 |
| Y | output | VDD | - |
| VDD, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> Y | 36 | 34 | 13.19 |
| slow | A -> Y | 52 | 50 | 11.37 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.147 .. 0.198 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.492 .. 1.68 nW over 2 input states.

Unit use: unit slots left empty: hv_n x4, hv_p x4 (of 4 units).
