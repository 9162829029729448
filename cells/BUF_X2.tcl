source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin BUF_X2 5

# DEVICES
draw::rect ndiff 0.15 0.30 2.22 0.85
draw::rect pdiff 0.15 1.66 2.22 2.50
draw::gate 0.555 0.12 2.68
draw::gate 1.255 0.12 2.68
draw::gate 1.815 0.12 2.68

# INPUT
# The output gates take their contact low in the gap between the actives,
# so the input contact and pad sit high, off the Metal1 tracks.
draw::gate_contact 0.69 1.44
draw::rect metal1 0.56 1.335 0.99 1.545

# RAILS
draw::cuts ndc 0.81 0.37 0.76
draw::rect metal1 0.73 0 0.89 0.81
draw::cuts pdc 0.81 1.775 2.43
draw::rect metal1 0.73 1.725 0.89 2.94
draw::cuts ndc 2.07 0.37 0.78
draw::rect metal1 1.99 0 2.15 0.83
draw::cuts pdc 2.07 1.73 2.43
draw::rect metal1 1.99 1.68 2.15 2.94

# FIRST STAGE OUTPUT
draw::cuts ndc 0.30 0.37 0.78
draw::cuts pdc 0.30 1.73 2.43
draw::rect metal1 0.22 0.32 0.38 2.48
draw::rect metal1 0.22 0.99 1.30 1.15
draw::gate_contact 1.17 1.07
draw::rect poly 1.19 0.92 1.88 1.22

# OUTPUT
draw::cuts ndc 1.56 0.37 0.78
draw::cuts pdc 1.56 1.73 2.43
draw::rect metal1 1.48 0.32 1.64 2.48
draw::landing 1.68 1.26

# PINS
draw::pin A input 0.90 1.44
draw::pin Y output 1.75 1.26
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
