# KIT CELLS
# The kit's own cells that stand beside ours in the datasheets. They are
# characterised on their extracted layout into a library of their own and
# never enter ours. Ports are in the order of the netlists of signoff
# extract; pins are the kit's.
char::cell sg13g2_inv_1 {
    ports {Y A VDD VSS}
    kind logic
    inputs A
    outputs Y
    function {Y !A}
    arcs {
        {related A output Y sense negative_unate}
    }
}

char::cell sg13g2_buf_2 {
    ports {X A VDD VSS}
    kind logic
    inputs A
    outputs X
    function {X A}
    arcs {
        {related A output X sense positive_unate}
    }
}

char::cell sg13g2_a21oi_1 {
    ports {Y A1 A2 B1 VDD VSS}
    kind logic
    inputs {A1 A2 B1}
    outputs Y
    function {Y {!((A1&A2)|B1)}}
    arcs {
        {related A1 output Y sense negative_unate states {{A2 1 B1 0}}}
        {related A2 output Y sense negative_unate states {{A1 1 B1 0}}}
        {related B1 output Y sense negative_unate states {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}}
    }
}

char::cell sg13g2_o21ai_1 {
    ports {Y A1 A2 B1 VDD VSS}
    kind logic
    inputs {A1 A2 B1}
    outputs Y
    function {Y {!((A1|A2)&B1)}}
    arcs {
        {related A1 output Y sense negative_unate states {{A2 0 B1 1}}}
        {related A2 output Y sense negative_unate states {{A1 0 B1 1}}}
        {related B1 output Y sense negative_unate states {{A1 0 A2 1} {A1 1 A2 0} {A1 1 A2 1}}}
    }
}

char::cell sg13g2_a22oi_1 {
    ports {Y A1 A2 B1 B2 VDD VSS}
    kind logic
    inputs {A1 A2 B1 B2}
    outputs Y
    function {Y {!((A1&A2)|(B1&B2))}}
    arcs {
        {related A1 output Y sense negative_unate states {{A2 1 B1 0 B2 0} {A2 1 B1 0 B2 1} {A2 1 B1 1 B2 0}}}
        {related A2 output Y sense negative_unate states {{A1 1 B1 0 B2 0} {A1 1 B1 0 B2 1} {A1 1 B1 1 B2 0}}}
        {related B1 output Y sense negative_unate states {{A1 0 A2 0 B2 1} {A1 0 A2 1 B2 1} {A1 1 A2 0 B2 1}}}
        {related B2 output Y sense negative_unate states {{A1 0 A2 0 B1 1} {A1 0 A2 1 B1 1} {A1 1 A2 0 B1 1}}}
    }
}

char::cell sg13g2_nand4_1 {
    ports {Y A B C D VDD VSS}
    kind logic
    inputs {A B C D}
    outputs Y
    function {Y {!(A&B&C&D)}}
    arcs {
        {related A output Y sense negative_unate states {{B 1 C 1 D 1}}}
        {related B output Y sense negative_unate states {{A 1 C 1 D 1}}}
        {related C output Y sense negative_unate states {{A 1 B 1 D 1}}}
        {related D output Y sense negative_unate states {{A 1 B 1 C 1}}}
    }
}

# Four PMOS in series, as in NOR4_X1, so the window grows as there
char::cell sg13g2_nor4_1 {
    ports {Y A B C D VDD VSS}
    kind logic
    inputs {A B C D}
    outputs Y
    function {Y {!(A|B|C|D)}}
    window {3 80}
    arcs {
        {related A output Y sense negative_unate states {{B 0 C 0 D 0}}}
        {related B output Y sense negative_unate states {{A 0 C 0 D 0}}}
        {related C output Y sense negative_unate states {{A 0 B 0 D 0}}}
        {related D output Y sense negative_unate states {{A 0 B 0 C 0}}}
    }
}
