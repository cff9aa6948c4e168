* unit slots left empty: hv_p x3, lv_n x5, lv_p x5 (of 5 units)
* 3.3 V input A, 1.2 V output X = A; X = 0 with VDDH at 0
* p+ guard ring on SUB (ptap1 to the substrate, which the tap cells hold at VSS); tie SUB to VSS in the block
.SUBCKT ixs_lsdn_1_gr A X VDD VDDH VSS SUB
*.PININFO A:I X:O VDD:B VDDH:B VSS:B SUB:B
MNA0 AB A VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MPA0 AB A VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MNB0 ABB AB VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MPB0 ABB AB VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MND0 X AB VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MNU0 X ABB VDD VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MNPD X VDD ABB VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
RSUB SUB VSS ptap1 A=2.829p P=28.54u
.ENDS
