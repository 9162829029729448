.SUBCKT TIEHI Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 gate gate VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP0 Y gate VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ENDS
