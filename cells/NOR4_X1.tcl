source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin NOR4_X1 6

# DEVICES
draw::rect ndiff 0.105 0.27 2.445 0.95
draw::rect pdiff 0.105 1.57 2.445 2.67
draw::gate 0.51 0.09 2.85
draw::gate 1.02 0.09 2.85
draw::gate 1.53 0.09 2.85
draw::gate 2.04 0.09 2.85

# RAILS
draw::cuts ndc 0.765 0.34 0.50
draw::rect metal1 0.685 0 0.845 0.55
draw::cuts ndc 1.785 0.34 0.50
draw::rect metal1 1.705 0 1.865 0.55
# The VDD contacts start 0.13 above the foot of the active, so that the
# D pad metal can reach y = 1.45 and still meet the Metal1 area rule.
draw::cuts pdc 2.295 1.70 2.60
draw::rect metal1 2.215 1.65 2.375 2.94

# OUTPUT
draw::cuts ndc 0.255 0.36 0.88
draw::cuts ndc 1.275 0.36 0.88
draw::cuts ndc 2.295 0.36 0.88
draw::rect metal1 1.195 0.31 1.355 0.95
draw::rect metal1 2.215 0.31 2.375 0.95
draw::rect metal1 0.175 0.79 2.375 0.95
draw::cuts pdc 0.255 1.64 2.58
draw::rect metal1 0.175 0.31 0.335 2.63
draw::landing 0.24 2.10

# INPUTS
foreach {contact landing} {0.625 0.72 1.135 1.20 1.645 1.68 2.155 2.16} {
    draw::gate_contact $contact 1.26
    draw::rect metal1 [expr {min($contact - 0.08, $landing - 0.145)}] 1.13 [expr {$landing + 0.145}] 1.45
    draw::landing $landing 1.26
}

# PINS
draw::pin A input 0.72 1.26
draw::pin B input 1.20 1.26
draw::pin C input 1.68 1.26
draw::pin D input 2.16 1.26
draw::pin Y output 0.24 2.10
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
