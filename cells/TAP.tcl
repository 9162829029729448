source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin TAP 2 -nopsd

# SUBSTRATE TIE
draw::rect psd 0.23 0.25 0.73 0.55
draw::cut psc 0.48 0.40
draw::rect metal1 0.40 0 0.56 0.53

# WELL TIE
draw::rect nsd 0.33 1.70 0.63 2.15
draw::cut nsc 0.48 1.925
draw::rect metal1 0.40 1.72 0.56 2.94

# The band is cut by a notch over the well tie (pSD.d1). Each side runs
# 0.01 um past the cell edge to keep pSD.a in a lone TAP, and merges with
# the neighbour's band. The substrate tie gets a piece of its own that
# meets pSD.k and stays pSD.b from the next TAP.
property MASKHINTS_PSD "-0.01 1.26 0.30 3.14 0.66 1.26 0.97 3.14 0.30 2.30 0.66 3.14 0.155 0.20 0.805 0.62"

draw::rails
draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
