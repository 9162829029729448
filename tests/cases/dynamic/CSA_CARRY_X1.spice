* CSA_CARRY_X1 schematic for the characteriser's tests: cells/CSA_CARRY_X1.cdl with
* each device as the kit's model subcircuit, with the model's own junction
* estimate and no wiring
.SUBCKT CSA_CARRY_X1 S_T S_F C_T C_F D_T D_F PC_N Y_T Y_F DONE VDD VSS
* PRECHARGE AND KEEPERS
XMP0 XT PC_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMP1 XF PC_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMP2 XT Y_T VDD VDD sg13_lv_pmos w=0.30u l=0.60u ng=1 m=1
XMP3 XF Y_F VDD VDD sg13_lv_pmos w=0.30u l=0.60u ng=1 m=1
* HOLD DEVICES, EACH WITH A FOOT OF ITS OWN
XMN0 XT Y_T HT VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN20 HT PC_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN1 XF Y_F HF VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN21 HF PC_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* TREE: S AT THE NODES, C IN THE MIDDLE, D AT THE FOOT
XMN2 XT S_T M2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN3 XT S_F M2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN4 XT S_T M1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN5 XF S_F M1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN6 XF S_T M0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN7 XF S_F M0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN8 M2 C_T D1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN9 M1 C_F D1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN10 M1 C_T D0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN11 M0 C_F D0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN12 D1 D_T FOOT VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN13 D0 D_F FOOT VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* FOOT
XMN14 FOOT PC_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN15 FOOT PC_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* OUTPUT INVERTERS
XMN16 Y_T XT VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
XMP4 Y_T XT VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
XMN17 Y_F XF VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
XMP5 Y_F XF VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
* COMPLETION NAND2
XMN18 DONE XF N1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN19 N1 XT VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP6 DONE XF VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP7 DONE XT VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ENDS
