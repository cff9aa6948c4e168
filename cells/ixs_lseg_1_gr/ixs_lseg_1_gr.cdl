* unit slots left empty: lv_n x3, lv_p x3 (of 5 units)
* 1.2 V input A, 3.3 V output X = A & !SLEEP; SLEEP on VDDH, active high, holds X = 0 also with VDD at 0
* p+ guard ring on SUB (ptap1 to the substrate, which the tap cells hold at VSS); tie SUB to VSS in the block
.SUBCKT ixs_lseg_1_gr A SLEEP X VDD VDDH VSS SUB
*.PININFO A:I SLEEP:I X:O VDD:B VDDH:B VSS:B SUB:B
MNI AN A VSS VSS sg13_lv_nmos m=1 w=0.7u l=0.13u ng=1
MPI AN A VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MNB0 AB AN VSS VSS sg13_lv_nmos m=1 w=0.7u l=0.13u ng=1
MPB0 AB AN VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MMN1_0 NC0 AN VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MMN3_0 NM X NC0 VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MMP1 NM NM VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MMP2_0 NB NM VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MMP2_1 NB NM VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MMN2_0 NB AB VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MNX0 X NB VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
MPX0 X NB XM VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MPS0 XM SLEEP VDDH VDDH sg13_hv_pmos m=1 w=1u l=0.45u ng=1
MNS0 X SLEEP VSS VSS sg13_hv_nmos m=1 w=0.7u l=0.45u ng=1
RSUB SUB VSS ptap1 A=5.262p P=35.68u
.ENDS
