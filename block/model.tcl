package require Tcl 8.6

namespace eval block {
    variable mask 0xFFFF
}

proc block::fail {message} {
    return -code error -errorcode {BLOCK FAIL} "block: $message"
}

proc block::bit {name value} {
    if {$value ni {0 1}} {
        fail "$name is \"$value\", not a bit"
    }
    return $value
}

proc block::word {name value} {
    variable mask
    if {![string is entier -strict $value] || $value < 0 || $value > $mask} {
        fail "$name is \"$value\", not a 16-bit word"
    }
    expr {$value}
}

# The quotient digit, or an empty string while EN is low
proc block::digit {en qs qz} {
    if {!$en} {
        return {}
    }
    if {$qz} {
        return 0
    }
    expr {$qs ? -1 : 1}
}

# One settled state of the block. held is DONE_C2 before the vector, and
# the result's DONE_C2 is the level to hold for the next one.
proc block::model {en qs qz d done held} {
    variable mask
    foreach name {en qs qz held} {
        bit [string toupper $name] [set $name]
    }
    set d [word D $d]
    set done [word DONE $done]

    # T in ones' complement, which CIN completes for -D
    set q [digit $en $qs $qz]
    switch -- $q {
        1 {
            set term [expr {~$d & $mask}]
            set carry 1
        }
        -1 {
            set term $d
            set carry 0
        }
        default {
            set term 0
            set carry 0
        }
    }

    # Completion
    set all [expr {$done == $mask}]
    if {$all} {
        set held 1
    } elseif {$done == 0} {
        set held 0
    }

    dict create TN [expr {~$term & $mask}] CIN $carry DONE_NN $all DONE_C2 $held
}
