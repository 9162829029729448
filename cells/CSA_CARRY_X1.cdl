.SUBCKT CSA_CARRY_X1 S_T S_F C_T C_F D_T D_F PC_N Y_T Y_F DONE VDD VSS
*.PININFO S_T:I S_F:I C_T:I C_F:I D_T:I D_F:I PC_N:I Y_T:O Y_F:O DONE:O VDD:B VSS:B
* PRECHARGE AND KEEPERS
MP0 XT PC_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP1 XF PC_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP2 XT Y_T VDD VDD sg13_lv_pmos w=0.30u l=0.60u ng=1 m=1
MP3 XF Y_F VDD VDD sg13_lv_pmos w=0.30u l=0.60u ng=1 m=1
* HOLD DEVICES, EACH WITH A FOOT OF ITS OWN
MN0 XT Y_T HT VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN20 HT PC_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN1 XF Y_F HF VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN21 HF PC_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* TREE: S AT THE NODES, C IN THE MIDDLE, D AT THE FOOT
MN2 XT S_T M2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN3 XT S_F M2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN4 XT S_T M1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN5 XF S_F M1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN6 XF S_T M0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN7 XF S_F M0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN8 M2 C_T D1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN9 M1 C_F D1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN10 M1 C_T D0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN11 M0 C_F D0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN12 D1 D_T FOOT VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN13 D0 D_F FOOT VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* FOOT
MN14 FOOT PC_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN15 FOOT PC_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* OUTPUT INVERTERS
MN16 Y_T XT VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MP4 Y_T XT VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MN17 Y_F XF VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MP5 Y_F XF VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
* COMPLETION NAND2
MN18 DONE XF N1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN19 N1 XT VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP6 DONE XF VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP7 DONE XT VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ENDS
