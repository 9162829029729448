source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin TIELO 3

# DEVICES
draw::rect ndiff 0.315 0.30 1.275 0.85
draw::rect pdiff 0.315 1.60 1.275 2.44
draw::gate 0.72 0.12 2.62
draw::gate_contact 0.72 1.26

# SOURCES
draw::cuts ndc 0.465 0.37 0.78
draw::rect metal1 0.385 0 0.545 0.83
draw::cuts pdc 0.465 1.67 2.37
draw::rect metal1 0.385 1.62 0.545 2.94

# DIODE-CONNECTED PMOS
draw::cuts pdc 1.125 1.67 2.37
draw::rect metal1 1.045 1.18 1.205 2.42
draw::rect metal1 0.59 1.18 1.205 1.34

# OUTPUT
draw::cuts ndc 1.125 0.37 0.78
draw::rect metal1 1.045 0.32 1.205 0.83
draw::landing 1.20 [template::track 2]

# PINS
draw::pin Y output 1.30 [template::track 2]
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
