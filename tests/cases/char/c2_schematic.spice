* C-element in the static majority form, drawn by hand for the hold tests
.subckt C2_X1 A B Y VDD VSS
* set and reset stacks
XN0 X A n1 VSS sg13_lv_nmos w=0.68u l=0.13u
XN1 n1 B VSS VSS sg13_lv_nmos w=0.68u l=0.13u
XP0 X A p1 VDD sg13_lv_pmos w=1.10u l=0.13u
XP1 p1 B VDD VDD sg13_lv_pmos w=1.10u l=0.13u
* holding path
XN2 X Y n2 VSS sg13_lv_nmos w=0.68u l=0.13u
XN3 n2 A VSS VSS sg13_lv_nmos w=0.68u l=0.13u
XN4 n2 B VSS VSS sg13_lv_nmos w=0.68u l=0.13u
XP2 X Y p2 VDD sg13_lv_pmos w=1.10u l=0.13u
XP3 p2 A VDD VDD sg13_lv_pmos w=1.10u l=0.13u
XP4 p2 B VDD VDD sg13_lv_pmos w=1.10u l=0.13u
* output
XN5 Y X VSS VSS sg13_lv_nmos w=0.68u l=0.13u
XP5 Y X VDD VDD sg13_lv_pmos w=1.10u l=0.13u
.ends C2_X1
