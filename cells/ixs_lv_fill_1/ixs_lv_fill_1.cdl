.SUBCKT ixs_lv_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
