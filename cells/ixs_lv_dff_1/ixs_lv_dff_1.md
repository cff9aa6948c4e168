# ixs_lv_dff_1

positive-edge D flip-flop; supply 1.2 V (VDD); drive 1. Size 10.08 x 5.04 um (50.80 um2, single height, site IxshiftSite).

![ixs_lv_dff_1](ixs_lv_dff_1.png)

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| D | input | VDD | 14.09 |
| CLK | input | VDD | 15.76 |
| Q | output | VDD | - |
| VDD, VSS | power | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | CLK -> Q | 144 | 206 | 29.01 |
| slow | CLK -> Q | 219 | 315 | 23.88 |

Setup and hold of D to the rising CLK at 50 ps slews (criterion in the Liberty header):

| corner | check | D edge | ps |
|---|---|---|---|
| typ | setup | D rise | 173 |
| typ | setup | D fall | 75 |
| typ | hold | D rise | -15 |
| typ | hold | D fall | 38 |
| slow | setup | D rise | 248 |
| slow | setup | D fall | 113 |
| slow | hold | D rise | -23 |
| slow | hold | D fall | 75 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.24 .. 0.293 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 1.24 .. 1.66 nW over 4 input states.

Unit use: unit slots left empty: hv_n x9, hv_p x9 (of 9 units).
