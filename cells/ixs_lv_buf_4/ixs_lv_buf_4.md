# ixs_lv_buf_4

buffer; supply 1.2 V (VDD); drive 4. Size 6.72 x 5.04 um (33.87 um2, single height, site IxshiftSite).

![ixs_lv_buf_4](ixs_lv_buf_4.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 7.95 |
| X | output | VDD | - |
| VDD, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 84 | 88 | 42.81 |
| slow | A -> X | 122 | 128 | 34.60 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.246 .. 0.366 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 1.33 .. 1.95 nW over 2 input states.

Unit use: unit slots left empty: hv_n x6, hv_p x6 (of 6 units).
