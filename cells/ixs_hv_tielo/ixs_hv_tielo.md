# ixs_hv_tielo

tie-low; supply 3.3 V (VDDH); drive 1. Size 2.88 x 5.04 um (14.52 um2, single height, site IxshiftSite).

![ixs_hv_tielo](ixs_hv_tielo.png)

| LO |
|---|
| 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| LO | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 2.22e-08 .. 2.22e-08 nW over 1 input state; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 4.72e-09 .. 4.72e-09 nW over 1 input state.

Unit use: unit slots left empty: hv_n x1, hv_p x1, lv_n x2, lv_p x2 (of 2 units).
