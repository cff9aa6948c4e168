# ixs_lv_tap

well tap (substrate to VSS, NWell to the row's supply); supply 1.2 V (VDD); drive 1. Size 0.96 x 5.04 um (4.84 um2, single height, site IxshiftSite).

![ixs_lv_tap](ixs_lv_tap.png)

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| VDD, VSS | power | | |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0 .. 0 nW over 1 input state; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0 .. 0 nW over 1 input state.
