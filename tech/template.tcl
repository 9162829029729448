namespace eval template {

    # SITE AND ROW
    variable site_name    stageslice_7t
    variable site_width   0.48
    variable height       2.94
    variable track_pitch  0.42                ;# Metal1, horizontal
    variable m2_pitch     0.48
    variable m2_offset    0.24

    # RAILS AND WELLS
    variable rail_width   0.26
    variable well_edge    1.26                ;# NWell and pSD lower edge
    variable nwell_top    3.25
    variable nwell_side   0.24                ;# NWell past the left and right edges
    variable psd_top      3.14

    # DEVICE BANDS
    variable nmos_low     0.105
    variable nmos_high    0.95
    variable pmos_low     1.57
    variable pmos_high    2.835
    variable active_side  0.105               ;# half of Act.b at a cell edge
    variable metal_side   0.09                ;# half of M1.b at a cell edge
    variable gate_length  0.13

    # KIT RULES USED WHILE DRAWING
    variable rule
    array set rule {
        Act.b   0.21
        Act.c   0.23
        Act.d   0.122
        Gat.b   0.18
        Gat.c   0.18
        Gat.d   0.07
        Cnt.a   0.16
        Cnt.b   0.18
        Cnt.c   0.07
        Cnt.d   0.07
        Cnt.e   0.14
        Cnt.f   0.11
        M1.a    0.16
        M1.b    0.18
        M1.c1   0.05
        M1.d    0.09
        V1.a    0.19
        V1.c    0.01
        V1.c1   0.05
        M2.c    0.005
        M2.c1   0.05
        NW.c    0.31
        NW.d    0.31
        NW.e    0.24
        pSD.i   0.30
        pSD.j   0.30
        LU.a    20.0
    }

    # TAPS
    variable tap_distance 18.0                ;# tapcell -distance, under LU.a for odd row counts
}

proc template::track {k} {
    variable track_pitch
    return [expr {$k * $track_pitch}]
}

proc template::m2_track {k} {
    variable m2_pitch
    variable m2_offset
    return [expr {$m2_offset + $k * $m2_pitch}]
}

# Via1 landing on Metal1, centred at x y. The 0.05 end cap goes along x,
# because a landing on track 1 or 6 clears a rail by M1.b only that way.
proc template::landing {x y} {
    variable rule
    set half_long  [expr {$rule(V1.a) / 2.0 + $rule(V1.c1)}]
    set half_short [expr {$rule(V1.a) / 2.0 + $rule(V1.c)}]
    return [list [expr {$x - $half_long}] [expr {$y - $half_short}] \
                 [expr {$x + $half_long}] [expr {$y + $half_short}]]
}

# Space between a box and the nearer rail edge
proc template::rail_clearance {box} {
    variable rail_width
    variable height
    lassign $box x1 y1 x2 y2
    set below [expr {$y1 - $rail_width / 2.0}]
    set above [expr {($height - $rail_width / 2.0) - $y2}]
    return [expr {min($below, $above)}]
}
