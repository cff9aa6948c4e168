.SUBCKT ixs_lv_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
