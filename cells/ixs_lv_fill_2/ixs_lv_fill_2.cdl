.SUBCKT ixs_lv_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
