.SUBCKT ixs_hv_fill_1 VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS
