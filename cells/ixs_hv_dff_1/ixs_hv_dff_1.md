# ixs_hv_dff_1

positive-edge D flip-flop; supply 3.3 V (VDDH); drive 1. Size 10.56 x 5.04 um (53.22 um2, single height, site IxshiftSite).

![ixs_hv_dff_1](ixs_hv_dff_1.png)

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| D | input | - | - |
| CLK | input | - | - |
| Q | output | - | - |
| VDD, VDDH, VSS | power | | |

Not characterized yet (no Liberty data for this cell).

Unit use: unit slots left empty: lv_n x10, lv_p x10 (of 10 units).
