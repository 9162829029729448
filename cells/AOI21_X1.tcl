source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin AOI21_X1 5

# DEVICES
draw::rect ndiff 0.285 0.27 2.115 0.95
draw::rect pdiff 0.285 1.57 2.115 2.67
draw::gate 0.69 0.09 2.85
draw::gate 1.20 0.09 2.85
draw::gate 1.71 0.09 2.85

# INPUTS
# Each pad runs 1.09..1.41, the whole gap left between the straps, since
# a bare landing falls short of the 0.09 um2 of M1.d.
draw::gate_contact 0.72 1.26
draw::rect metal1 0.575 1.09 0.865 1.41
draw::gate_contact 1.20 1.26
draw::rect metal1 1.055 1.09 1.345 1.41
draw::gate_contact 1.68 1.26
draw::rect metal1 1.535 1.09 1.825 1.41

# RAILS
draw::cuts ndc 0.945 0.34 0.50
draw::rect metal1 0.865 0 1.025 0.55
draw::cuts pdc 1.455 1.98 2.60
draw::rect metal1 1.375 1.93 1.535 2.94

# PMOS SHARED NODE
draw::cuts pdc 0.945 1.64 2.58
draw::rect metal1 0.865 1.59 1.025 2.63
draw::cuts pdc 1.965 1.64 2.58
draw::rect metal1 1.885 1.59 2.045 2.63
draw::rect metal1 0.865 1.59 2.045 1.75

# OUTPUT
# The link across the middle band sits 0.12 left of the contact column
# to keep M1.b to the B pad.
draw::cuts ndc 0.435 0.36 0.86
draw::cuts ndc 1.965 0.36 0.86
draw::rect metal1 0.355 0.31 0.515 0.91
draw::rect metal1 1.885 0.31 2.045 0.91
draw::rect metal1 0.355 0.75 2.045 0.91
draw::cuts pdc 0.435 1.64 2.58
draw::rect metal1 0.355 1.59 0.515 2.63
draw::rect metal1 0.235 0.31 0.395 2.63
draw::landing 0.24 1.26

# PINS
draw::pin A1 input 1.68 1.26
draw::pin A2 input 1.20 1.26
draw::pin B input 0.72 1.26
draw::pin Y output 0.30 1.26
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
