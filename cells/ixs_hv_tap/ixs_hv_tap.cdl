.SUBCKT ixs_hv_tap VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS
