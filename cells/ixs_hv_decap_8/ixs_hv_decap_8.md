# ixs_hv_decap_8

decoupling capacitor; supply 3.3 V (VDDH); drive 1. Size 3.84 x 5.04 um (19.35 um2, single height, site IxshiftSite).

![ixs_hv_decap_8](ixs_hv_decap_8.png)

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| VDD, VDDH, VSS | power | | |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): -9.16e-08 .. -9.16e-08 nW over 1 input state; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 8.33e-08 .. 8.33e-08 nW over 1 input state.

Unit use: unit slots left empty: hv_n x1, hv_p x2, lv_n x3, lv_p x3 (of 3 units).
