# ixs_lv_fill_1

filler; supply 1.2 V (VDD); drive 1. Size 0.48 x 5.04 um (2.42 um2, single height, site IxshiftSite).

![ixs_lv_fill_1](ixs_lv_fill_1.png)

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| VDD, VSS | power | | |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0 .. 0 nW over 1 input state; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0 .. 0 nW over 1 input state.
