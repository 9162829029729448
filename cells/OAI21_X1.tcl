source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin OAI21_X1 5

# DEVICES
draw::rect ndiff 0.135 0.27 1.965 0.95
draw::rect pdiff 0.135 1.57 1.965 2.67
draw::gate 0.54 0.09 2.85
draw::gate 1.05 0.09 2.85
draw::gate 1.56 0.09 2.85

# INPUTS
# The pad Metal1 takes its contact end cap along y, as there is no room
# for it along x between the Y strap and the next pin. Each pad is 0.30
# tall to meet M1.d, so the straps above and below sit exactly M1.b away.
draw::gate_contact 0.64 1.26
draw::rect metal1 0.545 1.11 0.865 1.41
draw::gate_contact 1.14 1.26
draw::rect metal1 1.045 1.11 1.355 1.41
draw::gate_contact 1.64 1.26
draw::rect metal1 1.535 1.11 1.865 1.41

# RAILS
draw::cuts ndc 1.305 0.34 0.54
draw::rect metal1 1.225 0 1.385 0.59
# The VDD contacts start high to keep M1.b to the Y strap that passes
# under them along the bottom of the PMOS.
draw::cuts pdc 0.795 1.98 2.60
draw::rect metal1 0.715 1.93 0.875 2.94

# NMOS MIDDLE NODE
draw::cuts ndc 0.795 0.36 0.88
draw::cuts ndc 1.815 0.36 0.88
draw::rect metal1 0.715 0.31 0.875 0.93
draw::rect metal1 1.735 0.31 1.895 0.93
draw::rect metal1 0.715 0.77 1.895 0.93

# OUTPUT
draw::cuts ndc 0.285 0.36 0.88
draw::cuts pdc 0.285 1.64 2.58
draw::rect metal1 0.205 0.31 0.365 2.63
draw::cuts pdc 1.815 1.64 2.58
draw::rect metal1 1.735 1.59 1.895 2.63
draw::rect metal1 0.205 1.59 1.895 1.75
draw::landing 0.24 1.68

# PINS
draw::pin A1 input 1.68 1.26
draw::pin A2 input 1.20 1.26
draw::pin B input 0.72 1.26
draw::pin Y output 0.24 1.68
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
