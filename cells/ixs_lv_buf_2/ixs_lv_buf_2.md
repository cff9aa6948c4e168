# ixs_lv_buf_2

buffer; supply 1.2 V (VDD); drive 2. Size 3.84 x 5.04 um (19.35 um2, single height, site IxshiftSite).

![ixs_lv_buf_2](ixs_lv_buf_2.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.24 |
| X | output | VDD | - |
| VDD, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 89 | 95 | 22.57 |
| slow | A -> X | 130 | 138 | 18.33 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.123 .. 0.183 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.667 .. 0.974 nW over 2 input states.

Unit use: unit slots left empty: hv_n x3, hv_p x3 (of 3 units).
