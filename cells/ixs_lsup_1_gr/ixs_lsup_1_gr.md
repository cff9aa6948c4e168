# ixs_lsup_1_gr

1.2 V to 3.3 V level shifter (up-shift); supply input 1.2 V (VDD), output 3.3 V (VDDH); drive 1. Size 8.16 x 10.08 um (82.25 um2, double height, site IxshiftSite).

![ixs_lsup_1_gr](ixs_lsup_1_gr.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDD | 4.24 |
| X | output | VDDH | - |
| VDD, VDDH, VSS | power | | |
| SUB | guard ring (ground: tie to VSS in the block) | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 555 | 578 | 233.14 |
| slow | A -> X | 1069 | 1090 | 191.95 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.0888 .. 0.111 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.652 .. 0.723 nW over 2 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 715 / 737 | 741 / 729 | 768 / 722 |
| tt | 1.20 | 540 / 584 | 555 / 578 | 573 / 573 |
| tt | 1.32 | 436 / 490 | 446 / 484 | 458 / 480 |
| ss | 1.08 | 1069 / 1090 | 1111 / 1078 | 1155 / 1069 |
| ss | 1.20 | 793 / 850 | 819 / 841 | 848 / 834 |
| ss | 1.32 | 633 / 703 | 649 / 695 | 668 / 689 |

Guard ring: p+ (pSD, Activ, Cont, Metal1) in the substrate on pin SUB: a leg in a 1.44 um column at each side, joined by a bar under the VSS rail (ixshift/cells/ring.py). The kit's LVS extracts it as a ptap1 from SUB to the substrate, which the request CDL carries. Tie SUB to VSS in the block (flow/ixshift.tcl: global connect and ixs::tie_sub).

Ring bench (reports/ring.md; the kit's models have no substrate network, so a lumped substrate node with the kit's ptap1 values): ring ptap1 25.3 ohm beside 80.6 ohm of the row's taps; substrate bounce from the cell's own switching 8.10 mV without the ring, 1.94 mV with it (4.2x less), quiet 1.2 V victim glitch 0.107 -> 0.026 mV; substrate capacitance on the ring's node 3.96 fF.

![ring bench](ixs_lsup_1_gr_ring.png)

Unit use: unit slots left empty: lv_n x2, lv_p x2 (of 4 units).
