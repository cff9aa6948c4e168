# ixs_lv_dff_1

positive-edge D flip-flop; supply 1.2 V (VDD); drive 1. Size 10.56 x 5.04 um (53.22 um2, single height, site IxshiftSite).

![ixs_lv_dff_1](ixs_lv_dff_1.png)

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| D | input | - | - |
| CLK | input | - | - |
| Q | output | - | - |
| VDD, VSS | power | | |

Not characterized yet (no Liberty data for this cell).

Unit use: unit slots left empty: hv_n x10, hv_p x10 (of 10 units).
