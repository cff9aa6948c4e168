* unit slots left empty: lv_n x4, lv_p x4 (of 4 units)
* p+ guard ring on SUB (ptap1 to the substrate, which the tap cells hold at VSS); tie SUB to VSS in the block
.SUBCKT ixs_iso0_1_gr A SLEEP X VDD VDDH VSS SUB
*.PININFO A:I SLEEP:I X:O VDD:B VDDH:B VSS:B SUB:B
MNS SB SLEEP VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MPS SB SLEEP VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MNA1_0 mid SB VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MNA2_0 Z A mid VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MPA1_0 Z SB VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MPA2_0 Z A VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MNX0 X Z VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MPX0 X Z VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
RSUB SUB VSS ptap1 A=2.613p P=25.66u
.ENDS
