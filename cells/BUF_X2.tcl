source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin BUF_X2 5

# DEVICES
# The PMOS sit high so that the output gates can take their contact
# above the input pad. Wp is 0.82, the most that keeps Gat.b to the
# poly of a row mirrored about VDD.
draw::rect ndiff 0.15 0.30 2.22 0.85
draw::rect pdiff 0.15 1.85 2.22 2.67
draw::gate 0.555 0.12 2.85
draw::gate 1.255 0.12 2.85
draw::gate 1.815 0.12 2.85

# INPUT
draw::gate_contact 0.69 1.26
draw::rect metal1 0.56 1.155 0.99 1.365

# RAILS
draw::cuts ndc 0.81 0.37 0.78
draw::rect metal1 0.73 0 0.89 0.83
draw::cuts pdc 0.81 1.94 2.60
draw::rect metal1 0.73 1.89 0.89 2.94
draw::cuts ndc 2.07 0.37 0.78
draw::rect metal1 1.99 0 2.15 0.83
draw::cuts pdc 2.07 1.92 2.60
draw::rect metal1 1.99 1.87 2.15 2.94

# FIRST STAGE OUTPUT
draw::cuts ndc 0.30 0.37 0.78
draw::cuts pdc 0.30 1.92 2.55
draw::rect metal1 0.22 0.32 0.38 2.60
draw::rect metal1 0.22 1.55 1.30 1.71
draw::gate_contact 1.17 1.63
draw::rect poly 1.19 1.48 1.88 1.78

# OUTPUT
draw::cuts ndc 1.56 0.37 0.78
draw::cuts pdc 1.56 1.92 2.55
draw::rect metal1 1.48 0.32 1.64 2.60
draw::landing 1.68 1.26

# PINS
draw::pin A input 0.90 1.26
draw::pin Y output 1.75 1.26
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
