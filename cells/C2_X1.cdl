.SUBCKT C2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 X A n1 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MN2 X Y n2 VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
MN3 n2 A VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
MN4 n2 B VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MP0 X A p1 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP2 X Y p2 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP3 p2 A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP4 p2 B VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MN5 Y X VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MP5 Y X VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ENDS
