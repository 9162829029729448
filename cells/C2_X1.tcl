source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin C2_X1 8

# DEVICES
# The NMOS of A' and of the Y-gated device are cut to 0.35 so that the Y
# gate can take its contact on track 2, under the A wire. A' narrows with
# it because a step beside its gate would break the 0.23 drain extension.
draw::rect ndiff 0.105 0.27 0.93 0.95
draw::rect ndiff 0.93 0.27 1.75 0.62
draw::rect ndiff 1.75 0.27 3.69 0.95
draw::rect pdiff 0.105 1.57 3.69 2.67
foreach x {0.595 1.105 1.615 2.155 2.465 3.285} {
    draw::gate $x 0.09 2.85
}

# SOURCES
draw::cuts ndc 0.85 0.34 0.50
draw::rect metal1 0.77 0 0.93 0.55
draw::cuts pdc 0.85 1.96 2.60
draw::rect metal1 0.77 1.91 0.93 2.94
draw::cuts ndc 3.03 0.34 0.50
draw::rect metal1 2.95 0 3.11 0.55
draw::cuts pdc 3.03 2.44 2.60
draw::rect metal1 2.95 2.39 3.11 2.94

# HOLDING NODES
# The NMOS node passes under the X contact, then climbs over the VSS
# contact; the PMOS node passes above X and under the VDD contact.
draw::cuts ndc 1.36 0.34 0.50
draw::rect metal1 1.23 0.31 1.49 0.50
draw::rect metal1 1.23 0.31 2.77 0.47
draw::rect metal1 2.61 0.31 2.77 0.89
draw::rect metal1 2.61 0.73 3.62 0.89
draw::cuts ndc 3.54 0.36 0.88
draw::rect metal1 3.46 0.31 3.62 0.93
draw::cuts pdc 1.36 1.96 2.58
draw::rect metal1 1.28 1.91 1.44 2.63
draw::rect metal1 1.28 2.03 3.62 2.19
draw::cuts pdc 3.54 1.64 2.58
draw::rect metal1 3.46 1.59 3.62 2.63

# INNER NODE
# X leaves its NMOS contact to the right, past the A gate contact, and
# returns on track 4 to its PMOS contact and the inverter gate.
draw::cuts ndc 1.90 0.70 0.86
draw::rect metal1 1.82 0.65 1.98 0.95
draw::rect metal1 1.82 0.79 2.43 0.95
draw::rect metal1 2.27 0.79 2.43 1.73
draw::cuts pdc 1.90 1.64 1.80
draw::rect metal1 1.82 1.57 1.98 1.85
draw::rect metal1 0.515 1.57 2.43 1.73
draw::gate_contact 0.595 1.26
draw::rect metal1 0.515 1.13 0.675 1.73

# INPUT A
draw::gate_contact 1.075 1.26
draw::gate_contact 2.01 1.26
draw::rect metal1 0.945 1.155 2.09 1.365
draw::rect metal1 1.93 1.13 2.09 1.39
draw::landing 1.68 1.26

# INPUT B
draw::rect poly 2.465 1.11 3.285 1.41
draw::gate_contact 3.07 1.26
draw::rect metal1 2.92 1.13 3.36 1.39
draw::landing 3.12 1.26

# OUTPUT
draw::cuts ndc 0.255 0.36 0.88
draw::cuts pdc 0.255 1.64 2.58
draw::rect metal1 0.175 0.31 0.335 2.63
draw::gate_contact 1.53 0.84
draw::rect metal1 0.175 0.76 1.61 0.92
draw::rect metal1 1.45 0.71 1.61 0.97
draw::landing 0.24 0.84

# PINS
draw::pin A input 1.68 1.26
draw::pin B input 3.12 1.26
draw::pin Y output 0.24 0.84
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
