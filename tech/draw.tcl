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
