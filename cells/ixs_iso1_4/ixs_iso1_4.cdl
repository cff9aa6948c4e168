* unit slots left empty: lv_n x6, lv_p x6 (of 6 units)
.SUBCKT ixs_iso1_4 A SLEEP X VDD VDDH VSS
*.PININFO A:I SLEEP:I X:O VDD:B VDDH:B VSS:B
MNO1 Z A VSS VSS sg13_hv_nmos m=1 w=1.3u l=0.45u ng=1
MNO2 Z SLEEP VSS VSS sg13_hv_nmos m=1 w=1.3u l=0.45u ng=1
MPO1 Z A mid VDDH sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
MPO2 mid SLEEP VDDH VDDH sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
MNX0 X Z VSS VSS sg13_hv_nmos m=1 w=1.3u l=0.45u ng=1
MPX0 X Z VDDH VDDH sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
MNX1 X Z VSS VSS sg13_hv_nmos m=1 w=1.3u l=0.45u ng=1
MPX1 X Z VDDH VDDH sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
MNX2 X Z VSS VSS sg13_hv_nmos m=1 w=1.3u l=0.45u ng=1
MPX2 X Z VDDH VDDH sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
MNX3 X Z VSS VSS sg13_hv_nmos m=1 w=1.3u l=0.45u ng=1
MPX3 X Z VDDH VDDH sg13_hv_pmos m=1 w=0.3u l=0.45u ng=1
.ENDS
