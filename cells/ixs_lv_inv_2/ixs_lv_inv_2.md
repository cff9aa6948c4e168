# ixs_lv_inv_2

inverter; supply 1.2 V (VDD); drive 2. Size 2.88 x 5.04 um (14.52 um2, single height, site IxshiftSite).

![ixs_lv_inv_2](ixs_lv_inv_2.png)

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 7.90 |
| Y | output | VDD | - |
| VDD, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> Y | 41 | 39 | 6.66 |
| slow | A -> Y | 58 | 56 | 5.75 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.0737 .. 0.0988 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.246 .. 0.842 nW over 2 input states.

Unit use: unit slots left empty: hv_n x2, hv_p x2 (of 2 units).
