.SUBCKT ixs_hv_fill_8 VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS
