.SUBCKT ixs_hv_fill_2 VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS
