.SUBCKT ixs_hv_fill_4 VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS
