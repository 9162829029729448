source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin INV_X1 3

# DEVICES
draw::rect ndiff 0.315 0.27 1.275 0.95
draw::rect pdiff 0.315 1.57 1.275 2.67
draw::gate 0.72 0.09 2.85
draw::gate_contact 0.72 1.26
draw::rect metal1 0.505 1.11 0.865 1.41

# SOURCES
draw::cuts ndc 0.465 0.34 0.88
draw::rect metal1 0.385 0 0.545 0.93
draw::cuts pdc 0.465 1.64 2.60
draw::rect metal1 0.385 1.59 0.545 2.94

# OUTPUT
draw::cuts ndc 1.125 0.36 0.88
draw::cuts pdc 1.125 1.64 2.58
draw::rect metal1 1.045 0.31 1.205 2.63
draw::landing 1.20 1.26

# PINS
draw::pin A input 0.55 1.26
draw::pin Y output 1.30 1.26
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
