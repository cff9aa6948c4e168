# ixs_lv_buf_1

buffer; supply 1.2 V (VDD); drive 1. Size 2.88 x 5.04 um (14.52 um2, single height, site IxshiftSite).

![ixs_lv_buf_1](ixs_lv_buf_1.png)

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
| typ | A -> X | 86 | 87 | 14.53 |
| slow | A -> X | 126 | 128 | 11.97 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.0863 .. 0.11 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.544 .. 0.548 nW over 2 input states.

Unit use: unit slots left empty: hv_n x2, hv_p x2 (of 2 units).
