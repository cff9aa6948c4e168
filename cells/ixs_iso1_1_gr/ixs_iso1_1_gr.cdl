* unit slots left empty: lv_n x3, lv_p x3 (of 3 units)
* p+ guard ring on SUB (ptap1 to the substrate, which the tap cells hold at VSS); tie SUB to VSS in the block
.SUBCKT ixs_iso1_1_gr A SLEEP X VDD VDDH VSS SUB
*.PININFO A:I SLEEP:I X:O VDD:B VDDH:B VSS:B SUB:B
MNO1_0 Z A VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MNO2_0 Z SLEEP VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MPO1_0 Z A mid VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MPO2_0 mid SLEEP VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MNX0 X Z VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MPX0 X Z VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
RSUB SUB VSS ptap1 A=2.397p P=22.78u
.ENDS
