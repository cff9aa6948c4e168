.SUBCKT ixs_lv_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
