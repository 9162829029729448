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
