source [file join [file dirname [info script]] template.tcl]

namespace eval draw {
    variable cell  ""
    variable width 0
    variable ports 0
}

proc draw::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Start a cell on the template: outline, rails, NWell and the pSD band.
# Pass -nopsd for a cell that carries no band (TAP).
proc draw::begin {name sites args} {
    variable cell
    variable width
    variable ports
    set cell  $name
    set width [expr {$sites * $template::site_width}]
    set ports 0

    load $name -silent
    box 0 0 $width $template::height
    select area
    delete

    set half [expr {$template::rail_width / 2.0}]
    set top  $template::height
    rect metal1 0 -$half $width $half
    rect metal1 0 [expr {$top - $half}] $width [expr {$top + $half}]

    rect nwell -$template::nwell_side $template::well_edge \
        [expr {$width + $template::nwell_side}] $template::nwell_top

    # Magic grows pSD only around each cell's own p-diffusion, so the
    # band is set as a mask hint to keep abutted cells free of notches.
    if {"-nopsd" ni $args} {
        property MASKHINTS_PSD "0 $template::well_edge $width $template::psd_top"
    }
    return $width
}

proc draw::rails {} {
    variable width
    set half [expr {$template::rail_width / 2.0}]
    set top  $template::height
    box 0 [expr {$top - $half}] $width [expr {$top + $half}]
    port_label VDD metal1 inout power
    box 0 -$half $width $half
    port_label VSS metal1 inout ground
}

# Label the current box as the next port
proc draw::port_label {name layer class use} {
    variable ports
    label $name c $layer
    port make [incr ports]
    port class $class
    port use $use
}

# Point label at x y, so that the abstract takes the whole shape under it
proc draw::pin {name class x y} {
    box $x $y $x $y
    port_label $name metal1 $class signal
}

# Contact of the given type, one square cut centred at x y
proc draw::cut {type x y} {
    set half [expr {$template::rule(Cnt.a) / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Column of diffusion contacts from y1 to y2 (a contact area, which
# Magic cuts into as many squares as fit)
proc draw::cuts {type x y1 y2} {
    set half [expr {$template::rule(Cnt.a) / 2.0}]
    rect $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Poly contact on a 0.30 um pad at x y
proc draw::gate_contact {x y} {
    set pad [expr {$template::rule(Cnt.a) / 2.0 + $template::rule(Cnt.d)}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    cut pc $x $y
}

# Vertical gate across y1 to y2, centred at x
proc draw::gate {x y1 y2} {
    set half [expr {$template::gate_length / 2.0}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal1 landing for a Via1 centred at x y, for the router's access
proc draw::landing {x y} {
    rect metal1 {*}[template::landing $x $y]
}

# Via1 centred at x y, on its Metal1 landing, under Metal2 whose ends take
# the endcap along x
proc draw::via {x y} {
    set cut [expr {$template::rule(V1.a) / 2.0 + $template::rule(M2.c)}]
    set long [expr {$template::rule(V1.a) / 2.0 + $template::rule(M2.c1)}]
    rect m2c [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    landing $x $y
    rect metal2 [expr {$x - $long}] [expr {$y - $cut}] [expr {$x + $long}] [expr {$y + $cut}]
}

# Metal2 along y from x1 to x2, with a via at each listed column
proc draw::metal2_run {y x1 x2 args} {
    set cut [expr {$template::rule(V1.a) / 2.0 + $template::rule(M2.c)}]
    set long [expr {$template::rule(V1.a) / 2.0 + $template::rule(M2.c1)}]
    rect metal2 [expr {$x1 - $long}] [expr {$y - $cut}] [expr {$x2 + $long}] [expr {$y + $cut}]
    foreach x $args {
        via $x $y
    }
}

# Metal2 across from y1 to y2 at x, as wide as a via's cover
proc draw::metal2_jog {x y1 y2} {
    set half [expr {$template::rule(V1.a) / 2.0 + $template::rule(M2.c)}]
    rect metal2 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Diffusion contacts from y1 to y2 at x with a Metal1 strip over them,
# which runs on up to top (NMOS) or down to bottom (PMOS)
proc draw::ncolumn {x y1 y2 top} {
    set half [expr {$template::rule(Cnt.a) / 2.0}]
    cuts ndc $x $y1 $y2
    rect metal1 [expr {$x - $half}] [expr {$y1 - $template::rule(M1.c1)}] [expr {$x + $half}] $top
}

proc draw::pcolumn {x y1 y2 bottom} {
    set half [expr {$template::rule(Cnt.a) / 2.0}]
    cuts pdc $x $y1 $y2
    rect metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$y2 + $template::rule(M1.c1)}]
}

# Poly contact at x y with Metal1 as high as a landing, reaching left and
# right of x
proc draw::contact_pad {x y {left 0.145} {right 0.145}} {
    set half [expr {$template::rule(V1.a) / 2.0 + $template::rule(V1.c)}]
    gate_contact $x $y
    rect metal1 [expr {$x - $left}] [expr {$y - $half}] [expr {$x + $right}] [expr {$y + $half}]
}

# A name for an inner net at a point of its Metal1, which is no port
proc draw::net_label {name x y} {
    box $x $y $x $y
    label $name c metal1
}

# Write the layout, the GDS and the abstract. The GDS is written in this
# session because Magic 8.3 drops the pSD mask hint when it saves a .mag.
proc draw::finish {root} {
    variable cell
    variable width
    box 0 0 $width $template::height
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite $template::site_name
    property LEFsymmetry "X Y"

    foreach folder {mag gds lef} {
        file mkdir [file join $root build $folder]
    }
    set here [pwd]
    cd [file join $root build mag]
    save $cell
    gds write [file join $root build gds $cell.gds]
    lef write [file join $root build lef $cell.lef]
    cd $here
}
