.SUBCKT FILL4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
