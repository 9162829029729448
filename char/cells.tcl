# OUR CELLS
char::cell INV_X1 {
    ports {A Y VDD VSS}
    kind logic
    inputs A
    outputs Y
    function {Y !A}
    footprint inv
    arcs {
        {related A output Y sense negative_unate}
    }
    verilog {assign Y = ~A;}
}

char::cell BUF_X2 {
    ports {A Y VDD VSS}
    kind logic
    inputs A
    outputs Y
    function {Y A}
    footprint buf
    arcs {
        {related A output Y sense positive_unate}
    }
    verilog {assign Y = A;}
}

char::cell TIEHI {
    ports {Y VDD VSS}
    kind tie
    outputs Y
    function {Y 1}
    footprint tiehi
    verilog {assign Y = 1'b1;}
}

char::cell TIELO {
    ports {Y VDD VSS}
    kind tie
    outputs Y
    function {Y 0}
    footprint tielo
    verilog {assign Y = 1'b0;}
}

char::cell TAP {
    ports {VDD VSS}
    kind tap
    footprint tap
}

char::cell FILL1 {
    ports {VDD VSS}
    kind fill
    footprint fill
}

char::cell FILL2 {
    ports {VDD VSS}
    kind fill
    footprint fill
}

char::cell FILL4 {
    ports {VDD VSS}
    kind fill
    footprint fill
}

# An input that more than one side state lets through has an arc for each
# state, with a when, as in the kit's own Liberty. The states' delays cross
# while their output slews differ by up to a quarter, so a single table of
# the slowest state would jump between grid points.
char::cell AOI21_X1 {
    ports {A1 A2 B Y VDD VSS}
    kind logic
    inputs {A1 A2 B}
    outputs Y
    function {Y {!((A1&A2)|B)}}
    footprint aoi21
    arcs {
        {related A1 output Y sense negative_unate states {{A2 1 B 0}}}
        {related A2 output Y sense negative_unate states {{A1 1 B 0}}}
        {name B_00 related B output Y sense negative_unate when {!A1&!A2} states {{A1 0 A2 0}}}
        {name B_01 related B output Y sense negative_unate when {!A1&A2} states {{A1 0 A2 1}}}
        {name B_10 related B output Y sense negative_unate when {A1&!A2} states {{A1 1 A2 0}}}
    }
    verilog {assign Y = ~((A1 & A2) | B);}
}

char::cell OAI21_X1 {
    ports {A1 A2 B Y VDD VSS}
    kind logic
    inputs {A1 A2 B}
    outputs Y
    function {Y {!((A1|A2)&B)}}
    footprint oai21
    arcs {
        {related A1 output Y sense negative_unate states {{A2 0 B 1}}}
        {related A2 output Y sense negative_unate states {{A1 0 B 1}}}
        {name B_01 related B output Y sense negative_unate when {!A1&A2} states {{A1 0 A2 1}}}
        {name B_10 related B output Y sense negative_unate when {A1&!A2} states {{A1 1 A2 0}}}
        {name B_11 related B output Y sense negative_unate when {A1&A2} states {{A1 1 A2 1}}}
    }
    verilog {assign Y = ~((A1 | A2) & B);}
}

char::cell AOI22_X1 {
    ports {A1 A2 B1 B2 Y VDD VSS}
    kind logic
    inputs {A1 A2 B1 B2}
    outputs Y
    function {Y {!((A1&A2)|(B1&B2))}}
    footprint aoi22
    arcs {
        {name A1_00 related A1 output Y sense negative_unate when {!B1&!B2} states {{A2 1 B1 0 B2 0}}}
        {name A1_01 related A1 output Y sense negative_unate when {!B1&B2} states {{A2 1 B1 0 B2 1}}}
        {name A1_10 related A1 output Y sense negative_unate when {B1&!B2} states {{A2 1 B1 1 B2 0}}}
        {name A2_00 related A2 output Y sense negative_unate when {!B1&!B2} states {{A1 1 B1 0 B2 0}}}
        {name A2_01 related A2 output Y sense negative_unate when {!B1&B2} states {{A1 1 B1 0 B2 1}}}
        {name A2_10 related A2 output Y sense negative_unate when {B1&!B2} states {{A1 1 B1 1 B2 0}}}
        {name B1_00 related B1 output Y sense negative_unate when {!A1&!A2} states {{B2 1 A1 0 A2 0}}}
        {name B1_01 related B1 output Y sense negative_unate when {!A1&A2} states {{B2 1 A1 0 A2 1}}}
        {name B1_10 related B1 output Y sense negative_unate when {A1&!A2} states {{B2 1 A1 1 A2 0}}}
        {name B2_00 related B2 output Y sense negative_unate when {!A1&!A2} states {{B1 1 A1 0 A2 0}}}
        {name B2_01 related B2 output Y sense negative_unate when {!A1&A2} states {{B1 1 A1 0 A2 1}}}
        {name B2_10 related B2 output Y sense negative_unate when {A1&!A2} states {{B1 1 A1 1 A2 0}}}
    }
    verilog {assign Y = ~((A1 & A2) | (B1 & B2));}
}

char::cell NAND4_X1 {
    ports {A B C D Y VDD VSS}
    kind logic
    inputs {A B C D}
    outputs Y
    function {Y {!(A&B&C&D)}}
    footprint nand4
    arcs {
        {related A output Y sense negative_unate states {{B 1 C 1 D 1}}}
        {related B output Y sense negative_unate states {{A 1 C 1 D 1}}}
        {related C output Y sense negative_unate states {{A 1 B 1 D 1}}}
        {related D output Y sense negative_unate states {{A 1 B 1 C 1}}}
    }
    verilog {assign Y = ~(A & B & C & D);}
}

# Four PMOS in series pass 98 % of the rise at 0.18 pF only after 10 ns at
# the slow corner, so the window grows by 80 ns a pF.
char::cell NOR4_X1 {
    ports {A B C D Y VDD VSS}
    kind logic
    inputs {A B C D}
    outputs Y
    function {Y {!(A|B|C|D)}}
    footprint nor4
    window {3 80}
    arcs {
        {related A output Y sense negative_unate states {{B 0 C 0 D 0}}}
        {related B output Y sense negative_unate states {{A 0 C 0 D 0}}}
        {related C output Y sense negative_unate states {{A 0 B 0 D 0}}}
        {related D output Y sense negative_unate states {{A 0 B 0 C 0}}}
    }
    verilog {assign Y = ~(A | B | C | D);}
}

# The output follows the inputs when they agree and holds otherwise. Each
# arc starts from the state that makes it switch: A rising with B high and
# Y low, A falling with B low and Y high.
char::cell C2_X1 {
    ports {A B Y VDD VSS}
    kind state
    inputs {A B}
    outputs Y
    function {Y IQ}
    next {IQ {(A&B)|((A|B)&IQ)}}
    footprint c2
    arcs {
        {related A output Y sense positive_unate states {{B 0 IQ 1} {B 1 IQ 0}}}
        {related B output Y sense positive_unate states {{A 0 IQ 1} {A 1 IQ 0}}}
    }
    verilog {
  reg state;

  always @(A or B)
    if (A == B)
      state = A;

  assign Y = state;
    }
}

# Dual-rail carry of three dual-rail operands, precharged while PC_N is low.
# The tree is input-complete, so no rail rises before every pair is valid.
# Its tables end at max_capacitance and at the max_transition of its inputs,
# because it is placed only in the macro, whose drivers meet both. Its
# output edges are slower than any static cell's, so the simulator's step
# follows an expected edge of its own.
char::cell CSA_CARRY_X1 {
    ports {S_T S_F C_T C_F D_T D_F PC_N Y_T Y_F DONE VDD VSS}
    kind dynamic
    inputs {S_T S_F C_T C_F D_T D_F PC_N}
    outputs {Y_T Y_F DONE}
    precharge PC_N
    pairs {{S_T S_F} {C_T C_F} {D_T D_F}}
    function {
        Y_T {PC_N&((S_T&C_T&(D_T|D_F))|(S_T&C_F&D_T)|(S_F&C_T&D_T))}
        Y_F {PC_N&((S_F&C_F&(D_F|D_T))|(S_F&C_T&D_F)|(S_T&C_F&D_F))}
        DONE {PC_N&(S_T|S_F)&(C_T|C_F)&(D_T|D_F)}
    }
    footprint csa_carry
    edge {30 5000 0.02}
    index {
        slews {0.0186 0.04 0.0966 0.174 0.3294}
        loads {0.001 0.004 0.01 0.0234}
    }
    verilog {
  reg true_rail;
  reg false_rail;

  // The rails hold after the operands return to the spacer, until PC_N falls
  always @*
    if (!PC_N) begin
      true_rail = 1'b0;
      false_rail = 1'b0;
    end else begin
      if ((S_T & C_T & (D_T | D_F)) | (S_T & C_F & D_T) | (S_F & C_T & D_T))
        true_rail = 1'b1;
      if ((S_F & C_F & (D_F | D_T)) | (S_F & C_T & D_F) | (S_T & C_F & D_F))
        false_rail = 1'b1;
    end

  assign Y_T = true_rail;
  assign Y_F = false_rail;
  assign DONE = true_rail | false_rail;
    }
}
