source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin NAND4_X1 6

# DEVICES
# Gate A sits 0.36 right of the Y column rather than 0.255, so that every
# pad lies within 0.045 of its gate under a landing on its Metal2 track,
# and the A pad keeps M1.b to the Y strap.
draw::rect ndiff 0.165 0.27 2.70 0.95
draw::rect pdiff 0.165 1.57 2.61 2.67
foreach x {0.675 1.185 1.695 2.205} {
    draw::gate $x 0.09 2.85
}

# INPUTS
# Each pad's Metal1 runs down to 1.035 to make the M1.d area, as the
# Y bar above leaves no room to grow upwards.
foreach x {0.72 1.20 1.68 2.16} {
    draw::gate_contact $x 1.26
    draw::landing $x 1.26
    draw::rect metal1 [expr {$x - 0.145}] 1.035 [expr {$x + 0.145}] 1.26
}

# NMOS SOURCE
# This column sits 0.09 further right than the PMOS one above it, so
# that its strap clears the D pad by M1.b.
draw::cuts ndc 2.55 0.34 0.88
draw::rect metal1 2.47 0 2.63 0.93

# PMOS SOURCES
# These contacts start at 1.945 to keep M1.b above the Y bar.
foreach x {0.93 1.95} {
    draw::cuts pdc $x 1.945 2.60
    draw::rect metal1 [expr {$x - 0.08}] 1.895 [expr {$x + 0.08}] 2.94
}

# OUTPUT
draw::cuts ndc 0.315 0.36 0.88
draw::cuts pdc 0.315 1.64 2.58
draw::rect metal1 0.235 0.31 0.395 2.63

# PMOS drains
foreach x {1.44 2.46} {
    draw::cuts pdc $x 1.64 2.58
    draw::rect metal1 [expr {$x - 0.08}] 1.555 [expr {$x + 0.08}] 2.63
}

# Bar and landing
draw::rect metal1 0.235 1.555 2.54 1.715
draw::landing 0.24 1.26

# PINS
draw::pin A input 0.72 1.26
draw::pin B input 1.20 1.26
draw::pin C input 1.68 1.26
draw::pin D input 2.16 1.26
draw::pin Y output 0.315 0.60
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
