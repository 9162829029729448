source [file join [file dirname [info script]] .. tech draw.tcl]

draw::begin CSA_CARRY_X1 35

# Internal wiring runs on Metal2 in six rows on the Metal1 tracks, joined
# to the contact columns by Via1. Each column of the tree carries its net
# up in Metal1 only as far as its row, so the input pads above stay clear.
set row {0.42 0.84 1.26 1.68 2.10 2.52}

# OUTPUT INVERTERS AND COMPLETION NAND2
# XF drives the NAND2's device next to DONE, so the two gates of each
# node sit side by side and join in poly.
draw::rect ndiff 0.105 0.27 0.915 0.95
draw::rect ndiff 1.125 0.30 2.215 0.85
draw::rect ndiff 2.215 0.27 2.955 0.95
draw::rect pdiff 0.105 1.57 0.915 2.67
draw::rect pdiff 0.915 1.83 2.215 2.67
draw::rect pdiff 2.215 1.57 2.955 2.67
foreach x {0.51 1.53 2.04 2.55} {
    draw::gate $x 0.09 2.85
}
draw::rect poly 0.51 1.11 1.53 1.41
draw::rect poly 2.04 1.11 2.55 1.41
draw::gate_contact 0.765 1.26
draw::rect metal1 0.615 1.11 0.915 1.41
draw::gate_contact 2.295 1.26
draw::rect metal1 2.145 1.11 2.445 1.41

draw::ncolumn 0.765 0.34 0.88 0.93
draw::rect metal1 0.685 0 0.845 0.93
draw::pcolumn 0.765 1.64 2.58 1.59
draw::rect metal1 0.685 1.59 0.845 2.94
draw::ncolumn 2.295 0.37 0.78 0.93
draw::rect metal1 2.215 0 2.375 0.93
draw::pcolumn 2.295 1.90 2.58 1.59
draw::rect metal1 2.215 1.59 2.375 2.94

# Y_F and Y_T
draw::ncolumn 0.255 0.36 0.88 2.63
draw::pcolumn 0.255 1.64 2.58 0.31
draw::ncolumn 2.805 0.36 0.88 2.63
draw::pcolumn 2.805 1.64 2.58 0.31
draw::landing 0.24 2.10

# DONE
draw::ncolumn 1.275 0.37 0.78 1.61
draw::rect metal1 1.195 1.45 1.865 1.61
draw::pcolumn 1.785 1.90 2.58 1.45
draw::rect metal1 1.535 1.995 1.865 2.205

# KEEPERS, PRECHARGE AND HOLD DEVICES
# Each hold device has a foot of its own on PC_N, so that the tree's
# foot stays beside the D pair at the far end of the cell.
set p0 3.315
set p1 4.295
set p2 4.805
set p3 5.315
set p4 6.295
draw::rect ndiff 3.165 0.55 6.375 0.85
draw::rect pdiff 3.165 2.35 6.445 2.65
draw::rect pdiff 4.215 2.15 5.395 2.65
foreach x {3.805 5.805} {
    draw::gate $x 0.37 2.17
    draw::rect poly [expr {$x - 0.30}] 2.17 [expr {$x + 0.30}] 2.83
}
foreach x {4.55 5.06} {
    draw::gate $x 0.37 2.85
}
draw::rect poly 4.55 1.11 5.06 1.41
draw::contact_pad 3.805 1.26 0.15 0.42
draw::rect metal1 3.655 1.11 3.955 1.41
draw::contact_pad 4.805 1.26 0.15 0.38
draw::rect metal1 4.655 1.11 4.955 1.41
draw::gate_contact 5.805 2.10
draw::rect metal1 5.59 1.995 6.02 2.205

# XT and XF join their NMOS and PMOS columns over the pads
draw::ncolumn $p0 0.62 0.78 1.78
draw::pcolumn $p1 2.42 2.58 1.62
draw::rect metal1 3.235 1.62 4.375 1.78
draw::ncolumn $p2 0.62 0.78 0.83
draw::rect metal1 4.725 0 4.885 0.83
draw::pcolumn $p3 2.42 2.58 1.62
draw::rect metal1 5.235 1.62 6.375 1.78
foreach x [list $p0 $p2 $p4] {
    draw::pcolumn $x 2.42 2.58 2.37
    draw::rect metal1 [expr {$x - 0.08}] 2.39 [expr {$x + 0.08}] 2.94
}

# TREE
# S at the nodes, C in the middle; the D pair and the foot follow.
draw::rect ndiff 6.145 0.30 9.505 0.85
draw::rect ndiff 11.33 0.30 13.67 0.85
draw::rect ndiff 14.09 0.30 16.43 0.85
set sf {6.55 7.57 9.10 12.245 13.265}
set st {7.06 8.08 8.59 11.735 12.755}
foreach x $sf {
    draw::gate $x 0.12 2.25
    draw::gate_contact $x 2.10
}
foreach x $st {
    draw::gate $x 0.12 2.67
    draw::contact_pad $x 2.52
}
foreach x {14.495 16.025} {
    draw::gate $x 0.12 2.67
}
draw::contact_pad 14.495 2.52 0.145 0.29
draw::contact_pad 16.025 2.52 0.145 0.285
foreach x {15.005 15.515} {
    draw::gate $x 0.12 1.83
}
draw::rect poly 15.005 1.53 15.515 1.83
draw::contact_pad 15.26 1.68 0.15 0.15
draw::rect metal1 15.11 1.53 15.41 1.83

# S_F and C_F join in Metal1 on track 5, reaching into the gap between
# the groups for their landings
draw::rect metal1 6.40 2.02 9.985 2.18
draw::rect metal1 9.695 1.995 9.985 2.205
draw::rect metal1 10.655 2.02 13.415 2.18
draw::rect metal1 10.655 1.995 10.945 2.205
draw::rect metal1 6.815 2.415 7.245 2.625
draw::rect metal1 7.935 2.415 8.735 2.625
draw::rect metal1 11.59 2.415 12.02 2.625
draw::rect metal1 12.54 2.415 12.97 2.625

# Contact columns, each up to its row
foreach {x top} {
    6.805 0.525  7.315 1.365  7.825 1.365  8.335 0.945  8.845 1.785  9.355 0.945
    11.48 1.785  11.99 0.945  12.50 1.365  13.01 1.365  13.52 0.525
    14.24 0.945  14.75 0.525  15.77 0.525  16.28 1.365
} {
    draw::ncolumn $x 0.37 0.78 $top
}
draw::ncolumn 6.295 0.37 0.78 1.78
draw::ncolumn 15.26 0.37 0.78 0.83
draw::rect metal1 15.18 0 15.34 0.83

# ROWS
draw::metal2_run [lindex $row 0] 0.765 6.295 6.295
draw::metal2_run [lindex $row 0] 6.805 13.52 6.805 13.52
draw::metal2_run [lindex $row 0] 14.75 15.77 14.75 15.77
draw::metal2_jog 0.765 0.42 1.26
draw::via 0.765 1.26

draw::metal2_run [lindex $row 1] 2.295 9.355 3.315 8.335 9.355
draw::metal2_jog 2.295 0.84 1.26
draw::via 2.295 1.26
draw::metal2_run [lindex $row 1] 11.99 14.24 11.99 14.24

draw::metal2_run [lindex $row 2] 2.805 3.805 2.805 3.805
draw::metal2_run [lindex $row 2] 6.295 7.315 6.295 7.315
draw::metal2_run [lindex $row 2] 7.825 12.50 7.825 12.50
draw::metal2_run [lindex $row 2] 13.01 16.28 13.01 16.28

draw::metal2_run [lindex $row 3] 8.845 11.48 8.845 11.48

# PC_N runs from its pad over the hold devices, then on track 5 past
# the S group, steps up to track 6 over the gap so that the S_F and C_F
# landings below stay free, and comes down again to the foot.
draw::metal2_run [lindex $row 3] 4.805 6.31
draw::metal2_jog 4.805 1.26 1.68
draw::via 4.805 1.26
draw::metal2_jog 6.31 1.68 2.10
draw::metal2_run [lindex $row 4] 6.31 9.05
draw::metal2_jog 9.05 2.10 2.52
draw::rect metal2 8.95 2.42 11.37 2.62
draw::metal2_jog 11.27 2.52 2.10
draw::rect metal2 11.17 2.00 15.405 2.20
draw::metal2_jog 15.26 2.10 1.68
draw::via 15.26 1.68

draw::metal2_run [lindex $row 5] 0.255 5.805 0.255
draw::metal2_jog 5.805 2.52 2.10
draw::via 5.805 2.10
draw::metal2_run [lindex $row 5] 7.06 8.59 7.06 8.08 8.59
draw::metal2_run [lindex $row 5] 11.735 12.755 11.735 12.755

# PINS
draw::pin S_T input 6.96 2.52
draw::pin S_F input 9.84 2.10
draw::pin C_T input 11.76 2.52
draw::pin C_F input 10.80 2.10
draw::pin D_T input 14.64 2.52
draw::pin D_F input 16.08 2.52
draw::pin PC_N input 5.04 1.26
draw::pin Y_T output 4.08 1.26
draw::pin Y_F output 0.24 2.10
draw::pin DONE output 1.68 2.10
draw::rails

draw::net_label XT 3.315 1.70
draw::net_label XF 6.295 1.70

draw::finish [file normalize [file join [file dirname [info script]] ..]]
quit -noprompt
