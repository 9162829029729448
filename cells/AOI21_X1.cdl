.SUBCKT AOI21_X1 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MN0 Y B VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MN1 n1 A2 VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MN2 Y A1 n1 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MP0 Y B p1 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP1 p1 A2 VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP2 p1 A1 VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ENDS
