# ixs_hv_tiehi

tie-high; supply 3.3 V (VDDH); drive 1. Size 2.88 x 5.04 um (14.52 um2, single height, site IxshiftSite).

![ixs_hv_tiehi](ixs_hv_tiehi.png)

| HI |
|---|
| 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| HI | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): -8.23e-09 .. -8.23e-09 nW over 1 input state; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 6.83e-09 .. 6.83e-09 nW over 1 input state.

Unit use: unit slots left empty: hv_n x1, hv_p x1, lv_n x2, lv_p x2 (of 2 units).
