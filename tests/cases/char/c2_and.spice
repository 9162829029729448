* An AND gate under the C-element's name: it sets and resets but holds
* nothing, so the hold run must fail on it
.subckt C2_X1 A B Y VDD VSS
XN0 X A n1 VSS sg13_lv_nmos w=0.68u l=0.13u
XN1 n1 B VSS VSS sg13_lv_nmos w=0.68u l=0.13u
XP0 X A VDD VDD sg13_lv_pmos w=1.10u l=0.13u
XP1 X B VDD VDD sg13_lv_pmos w=1.10u l=0.13u
XN5 Y X VSS VSS sg13_lv_nmos w=0.68u l=0.13u
XP5 Y X VDD VDD sg13_lv_pmos w=1.10u l=0.13u
.ends C2_X1
