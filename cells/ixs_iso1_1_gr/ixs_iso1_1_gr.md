# ixs_iso1_1_gr

isolation clamp to 1 (X = A | SLEEP, SLEEP active high); supply 3.3 V (VDDH); drive 1. Size 6.72 x 5.04 um (33.87 um2, single height, site IxshiftSite).

![ixs_iso1_1_gr](ixs_iso1_1_gr.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 5.03 |
| SLEEP | input | VDDH | 5.04 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |
| SUB | guard ring (ground: tie to VSS in the block) | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 145 | 219 | 123.98 |
| typ | SLEEP -> X | 157 | 239 | 142.52 |
| slow | A -> X | 214 | 341 | 100.97 |
| slow | SLEEP -> X | 230 | 373 | 116.12 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.000508 .. 0.00133 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.0551 .. 0.1 nW over 4 input states.

Guard ring: p+ (pSD, Activ, Cont, Metal1) in the substrate on pin SUB: a leg in a 1.44 um column at each side, joined by a bar under the VSS rail (ixshift/cells/ring.py). The kit's LVS extracts it as a ptap1 from SUB to the substrate, which the request CDL carries. Tie SUB to VSS in the block (flow/ixshift.tcl: global connect and ixs::tie_sub).

Ring bench (reports/ring.md; the kit's models have no substrate network, so a lumped substrate node with the kit's ptap1 values): ring ptap1 38.9 ohm beside 118.3 ohm of the row's taps; substrate bounce from the cell's own switching 11.08 mV without the ring, 2.76 mV with it (4.0x less), quiet 1.2 V victim glitch 0.238 -> 0.061 mV; substrate capacitance on the ring's node 2.24 fF.

![ring bench](ixs_iso1_1_gr_ring.png)

Unit use: unit slots left empty: lv_n x3, lv_p x3 (of 3 units).
