source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin AOI22_X1 6

# DEVICES
draw::rect ndiff 0.27 0.27 2.61 0.95
draw::rect pdiff 0.27 1.57 2.61 2.67
foreach x {0.675 1.185 1.695 2.205} {
    draw::gate $x 0.09 2.85
}

# INPUTS
# Each pad sits up to 0.03 off its gate, toward its landing, so that the
# contact stays inside the landing and the pads keep 0.19 apart. The metal
# is 0.315 tall to reach the Metal1 minimum area at the landing's width.
foreach {pad landing} {0.705 0.72 1.195 1.20 1.685 1.68 2.175 2.16} {
    draw::gate_contact $pad 1.26
    draw::rect metal1 [expr {$landing - 0.145}] 1.07 [expr {$landing + 0.145}] 1.385
    draw::landing $landing 1.26
}

# NMOS SOURCE
# The Y bar passes over this column, which leaves room for one contact.
draw::cuts ndc 1.44 0.34 0.50
draw::rect metal1 1.36 0 1.52 0.55

# PMOS SOURCE
draw::cuts pdc 0.93 1.96 2.60
draw::rect metal1 0.85 1.905 1.01 2.94

# PULL-UP MIDPOINT
draw::cuts pdc 0.42 1.64 2.58
draw::rect metal1 0.34 1.565 0.50 2.63
draw::cuts pdc 1.44 1.64 2.58
draw::rect metal1 1.36 1.565 1.52 2.63
draw::rect metal1 0.34 1.565 1.52 1.725
draw::cuts pdc 2.46 1.96 2.58
draw::rect metal1 2.38 1.905 2.54 2.63
draw::rect metal1 1.36 2.47 2.54 2.63

# OUTPUT
# The NMOS straps are 0.26 wide so that their top contacts, which the bar
# covers by only 0.02, take the Metal1 end cap from the sides instead.
draw::cuts ndc 0.42 0.36 0.88
draw::rect metal1 0.29 0.31 0.55 0.89
draw::cuts ndc 2.46 0.36 0.88
draw::rect metal1 2.33 0.31 2.59 0.89
draw::rect metal1 0.29 0.73 2.785 0.89
draw::cuts pdc 1.95 1.64 2.24
draw::rect metal1 1.87 1.565 2.03 2.29
draw::rect metal1 1.87 1.565 2.785 1.725

# Y crosses the input band at the right edge, because a strap on its own
# column would come within 0.075 of the B2 pin.
draw::rect metal1 2.495 0.73 2.785 1.725
draw::landing 2.64 1.26

# PINS
draw::pin A1 input 1.20 1.26
draw::pin A2 input 0.72 1.26
draw::pin B1 input 1.68 1.26
draw::pin B2 input 2.16 1.26
draw::pin Y output 2.64 1.26
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
