source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin FILL2 2
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
