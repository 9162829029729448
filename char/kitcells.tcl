# KIT CELLS
# The kit's own cells that stand beside ours in the datasheets, each the
# like of one of ours: our cell, the kit cell, each of our pins with the
# kit's, and the ports in the order of the netlists of signoff extract.
# They are characterised on their extracted layout into a library of their
# own and never enter ours.
char::like INV_X1   sg13g2_inv_1   {A A Y Y}                   {Y A VDD VSS}
char::like BUF_X2   sg13g2_buf_2   {A A Y X}                   {X A VDD VSS}
char::like AOI21_X1 sg13g2_a21oi_1 {A1 A1 A2 A2 B B1 Y Y}      {Y A1 A2 B1 VDD VSS}
char::like OAI21_X1 sg13g2_o21ai_1 {A1 A1 A2 A2 B B1 Y Y}      {Y A1 A2 B1 VDD VSS}
char::like AOI22_X1 sg13g2_a22oi_1 {A1 A1 A2 A2 B1 B1 B2 B2 Y Y} {Y A1 A2 B1 B2 VDD VSS}
char::like NAND4_X1 sg13g2_nand4_1 {A A B B C C D D Y Y}       {Y A B C D VDD VSS}
char::like NOR4_X1  sg13g2_nor4_1  {A A B B C C D D Y Y}       {Y A B C D VDD VSS}
