source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin FILL4 4
draw::rails

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
