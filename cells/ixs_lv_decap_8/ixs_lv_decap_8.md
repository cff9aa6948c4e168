# ixs_lv_decap_8

decoupling capacitor; supply 1.2 V (VDD); drive 1. Size 3.84 x 5.04 um (19.35 um2, single height, site IxshiftSite).

![ixs_lv_decap_8](ixs_lv_decap_8.png)

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| VDD, VSS | power | | |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.0639 .. 0.0639 nW over 1 input state; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.0132 .. 0.0132 nW over 1 input state.

Unit use: unit slots left empty: hv_n x3, hv_p x3, lv_n x1, lv_p x2 (of 3 units).
