# ixs_lv_tielo

tie-low; supply 1.2 V (VDD); drive 1. Size 2.88 x 5.04 um (14.52 um2, single height, site IxshiftSite).

![ixs_lv_tielo](ixs_lv_tielo.png)

| LO |
|---|
| 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| LO | output | VDD | - |
| VDD, VSS | power | | |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.0413 .. 0.0413 nW over 1 input state; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.00937 .. 0.00937 nW over 1 input state.

Unit use: unit slots left empty: hv_n x2, hv_p x2, lv_n x1, lv_p x1 (of 2 units).
