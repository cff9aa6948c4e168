.SUBCKT ixs_lv_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
