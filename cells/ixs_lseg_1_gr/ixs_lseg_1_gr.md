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
| A | input | VDD | 4.24 |
| SLEEP | input | VDDH | 4.87 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |
| SUB | guard ring (ground: tie to VSS in the block) | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 631 | 586 | 235.85 |
| typ | SLEEP -> X | 210 | 80 | 75.87 |
| slow | A -> X | 1207 | 1105 | 191.40 |
| slow | SLEEP -> X | 332 | 111 | 63.17 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.0882 .. 0.111 nW over 4 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.624 .. 0.754 nW over 4 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 803 / 748 | 824 / 737 | 848 / 729 |
| tt | 1.20 | 621 / 593 | 631 / 586 | 644 / 580 |
| tt | 1.32 | 515 / 498 | 518 / 492 | 525 / 487 |
| ss | 1.08 | 1207 / 1105 | 1245 / 1090 | 1288 / 1078 |
| ss | 1.20 | 918 / 863 | 938 / 853 | 962 / 844 |
| ss | 1.32 | 752 / 715 | 760 / 706 | 774 / 699 |

Guard ring: p+ (pSD, Activ, Cont, Metal1) in the substrate on pin SUB: a leg in a 1.44 um column at each side, joined by a bar under the VSS rail (ixshift/cells/ring.py). The kit's LVS extracts it as a ptap1 from SUB to the substrate, which the request CDL carries. Tie SUB to VSS in the block (flow/ixshift.tcl: global connect and ixs::tie_sub).

Ring bench (reports/ring.md; the kit's models have no substrate network, so a lumped substrate node with the kit's ptap1 values): ring ptap1 23.9 ohm beside 80.6 ohm of the row's taps; substrate bounce from the cell's own switching 8.07 mV without the ring, 1.86 mV with it (4.3x less), quiet 1.2 V victim glitch 0.106 -> 0.025 mV; substrate capacitance on the ring's node 4.31 fF.

![ring bench](ixs_lseg_1_gr_ring.png)

Unit use: unit slots left empty: lv_n x3, lv_p x3 (of 5 units).
