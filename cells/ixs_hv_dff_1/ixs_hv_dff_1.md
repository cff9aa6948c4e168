# ixs_hv_dff_1

positive-edge D flip-flop; supply 3.3 V (VDDH); drive 1. Size 10.08 x 5.04 um (50.80 um2, single height, site IxshiftSite).

![ixs_hv_dff_1](ixs_hv_dff_1.png)

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| D | input | VDDH | 15.48 |
| CLK | input | VDDH | 20.81 |
| Q | output | VDDH | - |
| VDD, VDDH, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | CLK -> Q | 242 | 328 | 277.46 |
| slow | CLK -> Q | 365 | 499 | 220.29 |

Setup and hold of D to the rising CLK at 50 ps slews (criterion in the Liberty header):

| corner | check | D edge | ps |
|---|---|---|---|
| typ | setup | D rise | 175 |
| typ | setup | D fall | 156 |
| typ | hold | D rise | 69 |
| typ | hold | D fall | 77 |
| slow | setup | D rise | 331 |
| slow | setup | D fall | 175 |
| slow | hold | D rise | 16 |
| slow | hold | D fall | 138 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00226 .. 0.00377 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.187 .. 0.235 nW over 4 input states.

Unit use: unit slots left empty: lv_n x9, lv_p x9 (of 9 units).
