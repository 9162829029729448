package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
source [file join $root block netlist.tcl]
source [file join $root block model.tcl]
set library [block::library]
set netlist [block::read_netlist [file join $root block divisor_select16.v] $library]

proc case {name} {
    block::read_netlist [file join $::cases $name] $::library
}

# VECTORS
# DONE walks from all zero to all one and back, a few random bits at a
# time, so that the mixes on the way up hold 0 and those on the way down
# hold 1. The digit inputs count through their eight codes.
expr {srand(1607)}

proc shuffled {items} {
    lmap pair [lsort -real -index 0 [lmap item $items {list [expr {rand()}] $item}]] {lindex $pair 1}
}

proc divisor {} {
    set pick [expr {int(rand() * 4)}]
    expr {$pick == 0 ? 0 : $pick == 1 ? 0xFFFF : int(rand() * 0x10000)}
}

set vectors {}
set done 0
set step 0
for {set walk 0} {$walk < 24} {incr walk} {
    foreach rising {1 0} {
        set order [shuffled {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}]
        while {[llength $order]} {
            set count [expr {1 + int(rand() * 4)}]
            foreach bit [lrange $order 0 $count-1] {
                set done [expr {$rising ? $done | (1 << $bit) : $done & ~(1 << $bit)}]
            }
            set order [lrange $order $count end]
            set code [expr {$step % 8}]
            lappend vectors [dict create EN [expr {$code >> 2}] QS [expr {($code >> 1) & 1}] \
                QZ [expr {$code & 1}] D [divisor] DONE $done]
            incr step
        }
    }
}

# The first vector of each output where the netlist and the model differ,
# with the bits that differ over all vectors
proc compare {netlist vectors} {
    set held 0
    set first [dict create]
    set differ [dict create]
    foreach vector $vectors {
        set settled [block::settle netlist $vector]
        dict with vector {
            set expected [block::model $EN $QS $QZ $D $DONE $held]
        }
        set held [dict get $expected DONE_C2]
        dict for {output value} $expected {
            set bits [expr {$value ^ [dict get $settled $output]}]
            if {$bits} {
                if {![dict exists $first $output]} {
                    dict set first $output $vector
                }
                dict set differ $output [expr {([dict exists $differ $output] ? [dict get $differ $output] : 0) | $bits}]
            }
        }
    }
    list $first $differ
}

# CHECKER LIMITS
test block-1.1 {a missing netlist fails} -body {
    case none.v
} -returnCodes error -match glob -result {netlist: cannot read */none.v: no such file}

test block-1.2 {a garbled instance line fails} -body {
    case garbled.v
} -returnCodes error -match glob -result {netlist: garbled.v:6: cannot read the connection ".A(A) .Y(a_n)" of inv0}

test block-1.3 {an unknown cell fails} -body {
    case unknown_cell.v
} -returnCodes error -match glob -result {netlist: unknown_cell.v:6: nand0: unknown cell NAND2_X1}

test block-1.4 {an unknown pin fails} -body {
    case unknown_pin.v
} -returnCodes error -match glob -result {netlist: unknown_pin.v:6: aoi0: AOI21_X1 has no pin C}

test block-1.5 {a net read but never driven fails} -body {
    case undriven.v
} -returnCodes error -match glob -result {netlist: undriven.v: floating is read by aoi0 pin B but has no driver}

test block-1.6 {two drivers on one net fail} -body {
    case two_drivers.v
} -returnCodes error -match glob -result {netlist: two_drivers.v:7: Y has two drivers, inv_a pin Y and inv_b pin Y}

test block-1.7 {a ring of three inverters does not settle} -body {
    set ring [case ring.v]
    block::settle ring {}
} -returnCodes error -match glob -result {netlist: ring does not settle in 7 passes}

test block-1.8 {an input that does not fit its width fails} -body {
    set copy $netlist
    block::settle copy {EN 1 QS 0 QZ 0 D 0x10000 DONE 0}
} -returnCodes error -match glob -result {netlist: divisor_select16: D is "0x10000", which does not fit 16 bits}

# LIBERTY FUNCTIONS
test block-2.1 {XOR binds tighter than AND, and AND than OR} -body {
    lmap levels {{A 1 B 0 C 1} {A 1 B 1 C 1} {A 0 B 0 C 0}} {
        block::function_level {A ^ B & C | !A * !C} $levels
    }
} -result {1 0 1}

test block-2.2 {a function of a pin that is no input fails} -body {
    block::function_level {A & D} {A 1 B 1}
} -returnCodes error -match glob -result {netlist: the function "A & D" names D, which is no input}

test block-2.3 {a function with a stray operator fails} -body {
    block::function_level {A & | B} {A 1 B 1}
} -returnCodes error -match glob -result {netlist: cannot read the function "A & | B"}

# MODEL BY HAND
test block-3.1 {EN low gives no digit} -body {
    block::model 0 0 0 0x1234 0 0
} -result {TN 65535 CIN 0 DONE_NN 0 DONE_C2 0}

test block-3.2 {q = 0 selects nothing} -body {
    lmap qs {0 1} {block::model 1 $qs 1 0x1234 0 0}
} -result {{TN 65535 CIN 0 DONE_NN 0 DONE_C2 0} {TN 65535 CIN 0 DONE_NN 0 DONE_C2 0}}

test block-3.3 {q = +1 gives D and CIN} -body {
    set out [block::model 1 0 0 0x1234 0 0]
    list [format 0x%04X [dict get $out TN]] [dict get $out CIN]
} -result {0x1234 1}

test block-3.4 {q = -1 gives the complement of D} -body {
    set out [block::model 1 1 0 0x1234 0 0]
    list [format 0x%04X [dict get $out TN]] [dict get $out CIN]
} -result {0xEDCB 0}

test block-3.5 {the complement of TN plus CIN is T = -q D} -body {
    set wrong {}
    foreach d {0 1 0x8000 0xFFFF 0x1234} {
        foreach {qs qz q} {0 0 1 1 0 -1 0 1 0} {
            set out [block::model 1 $qs $qz $d 0 0]
            if {((~[dict get $out TN] & 0xFFFF) + [dict get $out CIN] - -$q * $d) & 0xFFFF} {
                lappend wrong [list $d $q]
            }
        }
    }
    set wrong
} -result {}

test block-3.6 {DONE_NN is the AND of DONE} -body {
    lmap done {0 0x7FFF 0xFFFE 0xFFFF} {dict get [block::model 0 0 0 0 $done 0] DONE_NN}
} -result {0 0 0 1}

test block-3.7 {DONE_C2 holds on a mix and switches on all ones and all zeros} -body {
    set held 0
    lmap done {0x00FF 0xFFFF 0xFF00 0x0001 0x0000 0x8000} {
        set held [dict get [block::model 0 0 0 0 $done $held] DONE_C2]
    }
} -result {0 1 1 1 0 0}

test block-3.8 {a word out of range fails} -body {
    block::model 1 0 0 0 0x10000 0
} -returnCodes error -result {block: DONE is "0x10000", not a 16-bit word}

# NETLIST AGAINST THE MODEL
test block-4.1 {the vectors cover every digit code, D at both ends and both held levels} -body {
    set codes {}
    set divisors {}
    set held 0
    set seen {}
    foreach vector $vectors {
        dict with vector {
            lappend codes $EN$QS$QZ
            lappend divisors [expr {$D == 0 ? "zero" : $D == 0xFFFF ? "ones" : "other"}]
            set next [dict get [block::model $EN $QS $QZ $D $DONE $held] DONE_C2]
            if {$DONE != 0 && $DONE != 0xFFFF} {
                lappend seen "holds $held"
            } elseif {$next != $held} {
                lappend seen "switches to $next"
            }
            set held $next
        }
    }
    list [llength $vectors] [lsort -unique $codes] [lsort -unique $divisors] [lsort -unique $seen]
} -result {315 {000 001 010 011 100 101 110 111} {ones other zero} {{holds 0} {holds 1} {switches to 0} {switches to 1}}}

test block-4.2 {the netlist agrees with the model on every output of every vector} -body {
    compare $netlist $vectors
} -result {{} {}}

test block-4.3 {the netlist uses every cell of the library with logic} -body {
    set logic {}
    dict for {cell attributes} [dict get $library cells] {
        if {[llength [char::pins_of $attributes output]]} {
            lappend logic $cell
        }
    }
    set counts [dict create]
    foreach instance [dict get $netlist instances] {
        dict incr counts [dict get $instance cell]
    }
    list [expr {[lsort [dict keys $counts]] eq [lsort $logic]}] [lsort -stride 2 $counts]
} -result {1 {AOI21_X1 2 AOI22_X1 16 BUF_X2 4 C2_X1 15 INV_X1 18 NAND4_X1 4 NOR4_X1 1 OAI21_X1 1 TIEHI 1 TIELO 1}}

# The netlist with A2 and B2 of sel5 swapped, written from the source so
# that it follows every other change to it
proc swapped {} {
    set handle [open [file join $::root block divisor_select16.v]]
    set text [read $handle]
    close $handle
    set line {.A2(d_n[5]),  .B1(add_lo), .B2(D[5]),}
    set at [string first $line $text]
    if {$at < 0 || [string first $line $text [expr {$at + 1}]] >= 0} {
        error "the netlist holds sel5's A2 and B2 other than once"
    }
    set path [makeFile [string map [list $line {.A2(D[5]),  .B1(add_lo), .B2(d_n[5]),}] $text] swapped.v]
    block::read_netlist $path $::library
}

test block-4.4 {A2 and B2 of sel5 swapped disagree on TN bit 5} -body {
    lassign [compare [swapped] $vectors] first differ
    list [dict keys $first] [dict get $differ TN] [dict get $first TN EN] [dict get $first TN QZ] [dict get $first TN QS]
} -result {TN 32 1 0 0}

# The tree is a C-element of all 16 bits only while DONE rises and falls
# monotonically: one half can rise, hold its subtree high as it partly
# resets, and the other half then raises the output.
test block-4.5 {a non-monotonic DONE raises the tree before the last bit} -body {
    set copy $netlist
    set held 0
    lmap done {0x0000 0x00FF 0x000F 0xFF0F} {
        set held [dict get [block::model 0 0 0 0 $done $held] DONE_C2]
        list $held [dict get [block::settle copy [list EN 0 QS 0 QZ 0 D 0 DONE $done]] DONE_C2]
    }
} -result {{0 0} {0 0} {0 0} {0 1}}

cleanupTests
