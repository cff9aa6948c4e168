# ixs_iso0_1_gr

isolation clamp to 0 (X = A & !SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 1. Size 8.16 x 5.04 um (41.13 um2, single height, site IxshiftSite).

![ixs_iso0_1_gr](ixs_iso0_1_gr.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 5.09 |
| SLEEP | input | VDDH | 5.16 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |
| SUB | guard ring (ground: tie to VSS in the block) | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 172 | 150 | 115.77 |
| typ | SLEEP -> X | 258 | 217 | 210.67 |
| slow | A -> X | 260 | 224 | 94.50 |
| slow | SLEEP -> X | 394 | 325 | 170.54 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00134 .. 0.00212 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.0973 .. 0.155 nW over 4 input states.

Guard ring: p+ (pSD, Activ, Cont, Metal1) in the substrate on pin SUB: a leg in a 1.44 um column at each side, joined by a bar under the VSS rail (ixshift/cells/ring.py). The kit's LVS extracts it as a ptap1 from SUB to the substrate, which the request CDL carries. Tie SUB to VSS in the block (flow/ixshift.tcl: global connect and ixs::tie_sub).

Ring bench (reports/ring.md; the kit's models have no substrate network, so a lumped substrate node with the kit's ptap1 values): ring ptap1 34.7 ohm beside 118.3 ohm of the row's taps; substrate bounce from the cell's own switching 11.04 mV without the ring, 2.52 mV with it (4.4x less), quiet 1.2 V victim glitch 0.238 -> 0.055 mV; substrate capacitance on the ring's node 2.74 fF.

![ring bench](ixs_iso0_1_gr_ring.png)

Unit use: unit slots left empty: lv_n x4, lv_p x4 (of 4 units).
