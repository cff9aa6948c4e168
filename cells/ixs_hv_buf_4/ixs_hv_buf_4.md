# ixs_hv_buf_4

buffer; supply 3.3 V (VDDH); drive 4. Size 6.72 x 5.04 um (33.87 um2, single height, site IxshiftSite).

![ixs_hv_buf_4](ixs_hv_buf_4.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 9.67 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 125 | 151 | 364.62 |
| slow | A -> X | 177 | 226 | 288.82 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00265 .. 0.00367 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.193 .. 0.27 nW over 2 input states.

Unit use: unit slots left empty: lv_n x6, lv_p x6 (of 6 units).
