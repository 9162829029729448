source [file join [file dirname [info script]] template.tcl]

namespace eval pin_access {}

# Every macro of a LEF file as a dict: width, height, and pins (pin ->
# Metal1 rects) for the signal pins
proc pin_access::read_lef {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set macros [dict create]
    set macro ""
    set pin ""
    set obs 0
    set use ""
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
                dict set macros $macro pins {}
            }
            SIZE {
                lassign $words - width by height
                if {![string is double -strict $width] || $by ne "BY"
                        || ![string is double -strict $height]} {
                    error "$path:$number: unparsed SIZE line"
                }
                dict set macros $macro width $width
                dict set macros $macro height $height
            }
            PIN   { set pin [lindex $words 1]; set use SIGNAL; set rects {} }
            OBS   { set obs 1 }
            USE   { set use [string trimright [lindex $words 1] ";"] }
            LAYER { set layer [lindex $words 1] }
            RECT {
                if {($pin eq "" && !$obs) || [llength $words] != 6 || [lindex $words 5] ne ";"
                        || ![string is double -strict [lindex $words 1]]
                        || ![string is double -strict [lindex $words 4]]} {
                    error "$path:$number: unparsed RECT line"
                }
                if {$pin ne "" && $layer eq "Metal1"} {
                    lappend rects [lrange $words 1 4]
                }
            }
            END {
                set what [lindex $words 1]
                if {$pin ne "" && $what eq $pin} {
                    if {$use eq "SIGNAL"} {
                        dict set macros $macro pins $pin $rects
                    }
                    set pin ""
                } elseif {$obs && $what eq ""} {
                    set obs 0
                } elseif {$macro ne "" && $what eq $macro} {
                    if {![dict exists $macros $macro width]} {
                        error "$path: MACRO $macro has no SIZE"
                    }
                    set macro ""
                }
            }
        }
    }
    if {$macro ne "" || $pin ne ""} {
        error "$path: ends inside MACRO $macro PIN $pin"
    }
    if {[dict size $macros] == 0} {
        error "$path: no MACRO"
    }
    return $macros
}

proc pin_access::nm {values} {
    lmap value $values {expr {round($value * 1000)}}
}

# Whether the union of rects covers the box: every piece of the box between
# rect edges must have its centre in some rect
proc pin_access::covered {box rects} {
    set box [nm $box]
    set rects [lmap rect $rects {nm $rect}]
    lassign $box x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach rect $rects {
        lassign $rect u1 v1 u2 v2
        foreach x [list $u1 $u2] { if {$x > $x1 && $x < $x2} { lappend xs $x } }
        foreach y [list $v1 $v2] { if {$y > $y1 && $y < $y2} { lappend ys $y } }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x [expr {([lindex $xs $i-1] + [lindex $xs $i]) / 2.0}]
        for {set j 1} {$j < [llength $ys]} {incr j} {
            set y [expr {([lindex $ys $j-1] + [lindex $ys $j]) / 2.0}]
            set hit 0
            foreach rect $rects {
                lassign $rect u1 v1 u2 v2
                if {$x > $u1 && $x < $u2 && $y > $v1 && $y < $v2} {
                    set hit 1
                    break
                }
            }
            if {!$hit} { return 0 }
        }
    }
    return 1
}

# Landings that fit in the given rects: Via1 centred on a Metal2 track
# and a Metal1 track, with the template's Metal1 enclosure
proc pin_access::landings {rects width} {
    set found {}
    for {set i 0} {[template::m2_track $i] < $width} {incr i} {
        for {set k 1} {$k <= 6} {incr k} {
            set x [template::m2_track $i]
            set y [template::track $k]
            if {[covered [template::landing $x $y] $rects]} {
                lappend found [list $x $y]
            }
        }
    }
    return $found
}

# Pins with no landing, as a list of MACRO/PIN
proc pin_access::problems {path} {
    set problems {}
    dict for {macro view} [read_lef $path] {
        dict for {pin rects} [dict get $view pins] {
            if {[llength [landings $rects [dict get $view width]]] == 0} {
                lappend problems $macro/$pin
            }
        }
    }
    return $problems
}
