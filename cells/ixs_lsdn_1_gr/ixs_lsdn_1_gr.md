# ixs_lsdn_1_gr

3.3 V to 1.2 V level shifter (down-shift; thick oxide only, in a 3.3 V row; X = 0 with VDDH off); supply input 3.3 V (VDDH), output 1.2 V (VDD); drive 1. Size 9.60 x 5.04 um (48.38 um2, single height, site IxshiftSite).

![ixs_lsdn_1_gr](ixs_lsdn_1_gr.png)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

| pin | direction | supply | cap typ (fF) |
|---|---|---|---|
| A | input | VDDH | 5.15 |
| X | output | VDD | - |
| VDD, VDDH, VSS | power | | |
| SUB | guard ring (ground: tie to VSS in the block) | | |

Delays and internal energy at 50 ps input slew, 5 fF load (extracted netlist, NLDM tables of lib/ixshift_<corner>.lib):

| corner | arc | rise ps | fall ps | internal energy per rise+fall fJ |
|---|---|---|---|---|
| typ | A -> X | 176 | 142 | 187.01 |
| slow | A -> X | 266 | 212 | 150.77 |

Leakage: typ: tt_025C_1v20_3v30 (mos_tt, VDD 1.20 V, VDDH 3.30 V, 25 C): 0.00109 .. 0.00111 nW over 2 input states; slow: ss_125C_1v08_3v00 (mos_ss, VDD 1.08 V, VDDH 3.00 V, 125 C): 0.0812 .. 0.0815 nW over 2 input states.

A -> X rise / fall (ps) against the supplies, 50 ps / 5 fF (lib/ixshift_<corner>.lib; tt 25 C, ss 125 C):

| process | VDD V | VDDH 3.00 V | VDDH 3.30 V | VDDH 3.60 V |
|---|---|---|---|---|
| tt | 1.08 | 192 / 155 | 172 / 142 | 157 / 132 |
| tt | 1.20 | 197 / 155 | 176 / 142 | 161 / 132 |
| tt | 1.32 | 202 / 155 | 180 / 142 | 164 / 132 |
| ss | 1.08 | 266 / 212 | 238 / 195 | 217 / 182 |
| ss | 1.20 | 274 / 212 | 244 / 195 | 222 / 182 |
| ss | 1.32 | 281 / 212 | 250 / 195 | 227 / 182 |

Guard ring: p+ (pSD, Activ, Cont, Metal1) in the substrate on pin SUB: a leg in a 1.44 um column at each side, joined by a bar under the VSS rail (ixshift/cells/ring.py). The kit's LVS extracts it as a ptap1 from SUB to the substrate, which the request CDL carries. Tie SUB to VSS in the block (flow/ixshift.tcl: global connect and ixs::tie_sub).

Ring bench (reports/ring.md; the kit's models have no substrate network, so a lumped substrate node with the kit's ptap1 values): ring ptap1 31.2 ohm beside 118.3 ohm of the row's taps; substrate bounce from the cell's own switching 14.07 mV without the ring, 2.95 mV with it (4.8x less), quiet 1.2 V victim glitch 0.253 -> 0.057 mV; substrate capacitance on the ring's node 3.30 fF.

![ring bench](ixs_lsdn_1_gr_ring.png)

Unit use: unit slots left empty: hv_p x3, lv_n x5, lv_p x5 (of 5 units).
