# ixs_lseg_1_gr

1.2 V to 3.3 V level shifter with isolation (X = A & !SLEEP, SLEEP on VDDH, active high; holds X = 0 with VDD off); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 1. Size 9.12 x 10.08 um (91.93 um2, double height, site IxshiftSite).

![ixs_lseg_1_gr](ixs_lseg_1_gr.png)

| A | SLEEP | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.25 |
| SLEEP | input | VDDH | 4.87 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |
| SUB | guard ring (ground: tie to VSS in the block) | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 622 | 578 | 235.82 |
| typ | SLEEP -> X | 208 | 74 | 75.94 |
| slow | A -> X | 1193 | 1094 | 191.38 |
| slow | SLEEP -> X | 330 | 102 | 63.13 |

Leakage: typ (mos_tt, 1.20 / 3.30 V, 25 C): 0.0882 .. 0.111 nW over 4 input states; slow (mos_ss, 1.08 / 3.00 V, 125 C): 0.624 .. 0.754 nW over 4 input states.

Guard ring: p+ (pSD, Activ, Cont, Metal1) in the substrate on pin SUB: a leg in a 1.44 um column at each side, joined by a bar under the VSS rail (ixshift/cells/ring.py). The kit's LVS extracts it as a ptap1 from SUB to the substrate, which the request CDL carries. Tie SUB to VSS in the block (flow/ixshift.tcl: global connect and ixs::tie_sub).

Ring bench (reports/ring.md; the kit's models have no substrate network, so a lumped substrate node with the kit's ptap1 values): ring ptap1 23.9 ohm beside 80.6 ohm of the row's taps; substrate bounce from the cell's own switching 8.05 mV without the ring, 1.86 mV with it (4.3x less), quiet 1.2 V victim glitch 0.106 -> 0.025 mV; substrate capacitance on the ring's node 4.31 fF.

![ring bench](ixs_lseg_1_gr_ring.png)

Unit use: unit slots left empty: lv_n x3, lv_p x3 (of 5 units).
