package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
source [file join $root char char.tcl]
source [file join $root char merge.tcl]
source [file join $root char verilog.tcl]
set scratch [makeDirectory char_scratch]

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

# A point of an INV_X1 arc, input rising at slew 0.0966 ns and 23.4 fF
proc point {edge args} {
    dict merge [dict create state {} edge $edge slew 0.0966 load 0.0234 ramp 0.161 \
        preset 0 middle 0.1305 stop 4.147] $args
}

proc values {args} {
    dict merge {tin 1.305e-10 tout 2.505e-10 tearly 2.0e-10 tlate 3.0e-10 qin -2.88e-15
        qvdd -1e-15 iin0 0 iin1 0 ivdd0 0 ivdd1 0 ystart 1.2 yend 0 yfinal 0
        tend 4.147e-9} $args
}

proc rounded {figures} {
    dict map {key value} $figures {
        if {[string is double -strict $value]} { format %.6g $value } else { set value }
    }
}

# GRID LIMITS
test char-1.1 {the corners of the kit grid are accepted} -body {
    char::check_point 0.0186 0.001
    char::check_point 2.5074 0.3
} -result {}

test char-1.2 {a slew just under the least fails} -body {
    char::check_point 0.0185 0.0234
} -returnCodes error -match glob -result {*0.0185 ns lies outside*}

test char-1.3 {a slew just past the greatest fails} -body {
    char::check_point 2.5075 0.0234
} -returnCodes error -match glob -result {*2.5075 ns lies outside*}

test char-1.4 {a load just under the least fails} -body {
    char::check_point 0.0966 0.00099
} -returnCodes error -match glob -result {*0.00099 pF lies outside*}

test char-1.5 {a load just past the greatest fails} -body {
    char::check_point 0.0966 0.30001
} -returnCodes error -match glob -result {*0.30001 pF lies outside*}

test char-1.6 {a garbled grid value fails} -body {
    char::check_point 0.0966x 0.0234
} -returnCodes error -match glob -result {*is not a number*}

# FIGURES OF ONE POINT
# Hand figures: delay 250.5 - 130.5 ps, slew 300 - 200 ps, input charge
# 2.88 fC over 1.2 V, supply charge 1 fC at 1.2 V.
test char-2.1 {a falling output gives the hand figures} -body {
    rounded [char::point_figures [point rise] [values] 1.2 1]
} -result {out fall delay 0.12 slew 0.1 capacitance 0.0024 energy 0.0012}

test char-2.2 {a rising output is charged for its load's CV2} -body {
    set charge [expr {-(0.0234e-12 * 1.44 + 1e-15) / 1.2}]
    rounded [char::point_figures [point fall] \
        [values ystart 0 yend 1.2 yfinal 1.2 qin 2.88e-15 qvdd $charge] 1.2 1]
} -result {out rise delay 0.12 slew 0.1 capacitance 0.0024 energy 0.001}

test char-2.3 {an output within 2 % of the rail at the run's end passes} -body {
    dict get [char::point_figures [point rise] [values yend 0.0239] 1.2 1] delay
} -match glob -result {0.12*}

test char-2.4 {an output just over 2 % short of the rail fails} -body {
    char::point_figures [point rise] [values yend 0.0241] 1.2 1
} -returnCodes error -match glob -result {*not yet within 2.0 %*}

test char-2.5 {an output that starts just over 10 % off its rail fails} -body {
    char::point_figures [point rise] [values ystart 1.079] 1.2 1
} -returnCodes error -match glob -result {*starts at 1.079 V*}

test char-2.6 {an edge that ends 1 ps past the window fails} -body {
    char::point_figures [point rise] [values tlate 4.148e-9] 1.2 1
} -returnCodes error -match glob -result {*past the window's end*}

test char-2.7 {an input charge of the wrong sign fails} -body {
    char::point_figures [point rise] [values qin 2.88e-15] 1.2 1
} -returnCodes error -match glob -result {*gives a charge of*}

test char-2.8 {an operating point at the final levels just over 2 % off the rail fails} -body {
    char::point_figures [point rise] [values yfinal 0.0241] 1.2 1
} -returnCodes error -match glob -result {*final levels puts the output at 0.0241 V*}

# A run stopped with the output at 1.19 V has given the load 1.19 V of
# charge, and 1 fC more went elsewhere: 1.2 fJ.
test char-2.9 {a rising output is charged for what its load took by the run's end} -body {
    set charge [expr {-(0.0234e-12 * 1.19 + 1e-15)}]
    dict get [rounded [char::point_figures [point fall] \
        [values ystart 0 yend 1.19 yfinal 1.2 qin 2.88e-15 qvdd $charge] 1.2 1]] energy
} -result 0.0012

# 10 nA of static input current after the edge over the 2 ns from the
# input's middle to the run's end: 2.88 + 0.02 fC over 1.2 V
test char-2.10 {the static current after the edge counts to the run's end} -body {
    dict get [rounded [char::point_figures [point rise] [values iin1 1e-8 tend 2.1305e-9] 1.2 1]] capacitance
} -result 0.00241667

# STEP
# At 0.0966 ns and 23.4 fF the expected edge is 7 + 32.76 + 1.932 ps.
test char-2.11 {the step is a twentieth of the expected edge} -body {
    format %.4f [char::step 0.0966 0.0234]
} -result 2.0846

test char-2.12 {the step is no finer than 0.5 ps and no coarser than 20 ps} -body {
    list [char::step 0.0186 0.001] [char::step 2.5074 0.3]
} -result {0.5 20.0}

test char-2.15 {a step that is no time fails} -body {
    char::main {-corner typ_1p20V_25C -cell INV_X1 -arc A -step 0}
} -returnCodes error -match glob -result {*the step 0 is not a time in ps}

test char-2.16 {a fixed step stands at every point} -body {
    set char::fixed_step 0.2
    list [char::step 0.0186 0.001] [char::step 2.5074 0.3]
} -cleanup {
    set char::fixed_step {}
} -result {0.2 0.2}

test char-2.13 {each run stops once the output is within 0.5 % of its rail, after the input edge} -body {
    set description [char::describe INV_X1]
    set arc [lindex [dict get $description arcs] 0]
    set points [char::schedule $description $arc typ_1p20V_25C 0.0966 0.0234]
    set netlist [makeFile ".subckt INV_X1 A Y VDD VSS\n.ends INV_X1" inv_stop.spice $scratch]
    regexp -all -inline -line {^  stop .*$} [char::arc_deck $description $arc typ_1p20V_25C $netlist $points]
} -result {{  stop when time gt $ends[$k] when v(Y) lt 0.006} {  stop when time gt $ends[$k] when v(Y) gt 1.194}}

test char-2.14 {the static currents after the edge come from an operating point at the final levels} -body {
    set description [char::describe INV_X1]
    set arc [lindex [dict get $description arcs] 0]
    set points [char::schedule $description $arc typ_1p20V_25C 0.0966 0.0234]
    set netlist [makeFile ".subckt INV_X1 A Y VDD VSS\n.ends INV_X1" inv_op.spice $scratch]
    set deck [char::arc_deck $description $arc typ_1p20V_25C $netlist $points]
    regexp -all -inline -line {^  (?:alter @vA.*|op|tran .*)$} $deck
} -result {{  alter @vA[pwl] = [ 0 1.20 1n 1.20 ]} {  op} {  alter @vA[pwl] = [ 0 0 0.05n 0 $ends[$k] 1.20 ]} {  tran $steps[$k] $stops[$k]} {  alter @vA[pwl] = [ 0 0 1n 0 ]} {  op} {  alter @vA[pwl] = [ 0 1.20 0.05n 1.20 $ends[$k] 0 ]} {  tran $steps[$k] $stops[$k]}}

# SLOWEST SIDE STATE
test char-3.1 {the slowest state is picked at each point} -body {
    char::slowest {{0.1 0.3} {0.2 0.2}}
} -result {1 0}

test char-3.2 {the same states in the other order} -body {
    char::slowest {{0.2 0.2} {0.1 0.3}}
} -result {0 1}

test char-3.3 {a tie goes to the first state} -body {
    char::slowest {{0.2} {0.2}}
} -result {0}

test char-3.4 {tables of unequal length fail} -body {
    char::slowest {{0.1 0.2} {0.3}}
} -returnCodes error -match glob -result {*tables of 2 and 1 points}

test char-3.5 {no state at all fails} -body {
    char::slowest {}
} -returnCodes error -match glob -result {*no side state*}

# NGSPICE OUTPUT
proc measured {log} {
    char::measurements [file join $::cases $log] {p1 p2} $char::fields
}

test char-4.1 {both points of a good log are read} -body {
    dict get [measured good.log] p2 tout
} -result 3.005e-10

test char-4.2 {a missing log fails} -body {
    measured none.log
} -returnCodes error -match glob -result {*no such file}

test char-4.3 {a log without one point fails} -body {
    measured missing_point.log
} -returnCodes error -match glob -result {*no measurement line for p2}

test char-4.4 {a point given twice fails} -body {
    measured twice.log
} -returnCodes error -match glob -result {*two lines for p1}

test char-4.5 {a nan fails} -body {
    measured nan.log
} -returnCodes error -match glob -result {*tout of p2 is "nan", not a number}

test char-4.6 {an empty value fails} -body {
    measured empty_value.log
} -returnCodes error -match glob -result {*tout of p2 is "", not a number}

test char-4.7 {a missing field fails} -body {
    measured no_field.log
} -returnCodes error -match glob -result {*p2 has no tlate*}

test char-4.8 {an unparsed word fails} -body {
    measured unparsed.log
} -returnCodes error -match glob -result {*unparsed word "tout"*}

test char-4.9 {a failed measure fails} -body {
    measured meas_failed.log
} -returnCodes error -match glob -result {*fall=1 failed!}

test char-4.10 {an ngspice error fails} -body {
    measured error.log
} -returnCodes error -match glob -result {*Error: measure*}

test char-4.11 {a line cut short fails} -body {
    measured cut.log
} -returnCodes error -match glob -result {*p2 has no qin*}

# LEAKAGE
test char-5.1 {an input held high counts in the leakage} -body {
    set netlist [makeFile ".subckt INV_X1 A Y VDD VSS\n.ends INV_X1" inv.spice $scratch]
    set deck [char::leakage_deck [char::describe INV_X1] typ_1p20V_25C $netlist]
    regexp -all -inline -line {^let power = .*$} $deck
} -result {{let power = -(1.20 * i(vVDD))} {let power = -(1.20 * i(vVDD) + 1.20 * i(vA))}}

test char-5.2 {a netlist whose ports differ fails} -body {
    set netlist [makeFile ".subckt INV_X1 Y A VDD VSS\n.ends INV_X1" swapped.spice $scratch]
    char::leakage_deck [char::describe INV_X1] typ_1p20V_25C $netlist
} -returnCodes error -match glob -result {*gives INV_X1 the ports Y A VDD VSS*}

test char-5.3 {an unknown cell fails} -body {
    char::describe nokit_inv
} -returnCodes error -match glob -result {*no cell nokit_inv*}

test char-5.4 {an unknown corner fails} -body {
    char::corner nokit_typ
} -returnCodes error -match glob -result {*no corner nokit_typ*}

# KIT CELLS LIKE OURS
test char-5.5 {a kit cell takes our function, arcs, whens and side states with its own pin names} -body {
    set kit [char::describe sg13g2_a21oi_1]
    list [dict get $kit function Y] [lmap arc [dict get $kit arcs] {dict get $arc name}] \
        [lmap arc [lrange [dict get $kit arcs] 2 end] {list [dict get $arc when] [dict get $arc states]}]
} -result [list {!((A1&A2)|B1)} {A1 A2 B1_00 B1_01 B1_10} {{!A1&!A2 {{A1 0 A2 0}}} {!A1&A2 {{A1 0 A2 1}}} {A1&!A2 {{A1 1 A2 0}}}}]

test char-5.9 {an arc with a when must be named after its related pin} -body {
    char::rename_arc X_00 B B1
} -returnCodes error -match glob -result {*the arc X_00 is not named after its related pin B}

test char-5.6 {a like kit cell with one of our pins unmapped fails} -body {
    char::like AOI21_X1 nokit_a21oi {A1 A1 A2 A2 Y Y} {Y A1 A2 B1 VDD VSS}
} -returnCodes error -match glob -result {*no kit pin stands for B of AOI21_X1}

test char-5.7 {a state-holding cell has no like kit cell} -body {
    char::like C2_X1 nokit_c2 {A A B B Y Y} {Y A B VDD VSS}
} -returnCodes error -match glob -result {*only a logic cell has a like kit cell*}

test char-5.8 {a cell of ours without a kit like has none} -body {
    list [char::like_of C2_X1] [dict get [char::like_of AOI21_X1] cell]
} -result {{} sg13g2_a21oi_1}

# RESULTS
test char-6.1 {a missing result fails the merge} -body {
    char::merge typ_1p20V_25C INV_X1 [file join $root build lef {{cell}.lef}] [file join $scratch none]
} -returnCodes error -match glob -result {*INV_X1/A/result.tcl: no such file}

test char-6.2 {a result without its last line fails} -body {
    char::read_result [makeFile "cell INV_X1\ncorner typ_1p20V_25C" cut.tcl $scratch]
} -returnCodes error -match glob -result {*is incomplete}

test char-6.3 {a result of another corner fails} -body {
    char::check_result {cell INV_X1 corner slow_1p08V_125C arc A} INV_X1 typ_1p20V_25C A
} -returnCodes error -match glob -result {*names corner slow_1p08V_125C}

test char-6.4 {the templates are named by the grid's size} -body {
    set text [char::header_text nokit_typ typ_1p20V_25C test {}]
    regexp -all -inline {\w+_template \(\w+\)} $text
} -result {{lu_table_template (delay_template_8x9)} {power_lut_template (energy_template_8x9)}}

# LIBERTY
proc small {{file small.lib}} {
    liberty::read [file join $::cases $file]
}

proc arc {library cell} {
    lindex [dict get [liberty::cell_named $library $cell] pins Y timings] 0
}

test char-7.1 {a table takes its index from the template} -body {
    liberty::entry [dict get [arc [small] INV_X1] tables cell_rise] 0.0966 0.0234
} -result 0.2004

test char-7.2 {a point between grid values is refused} -body {
    liberty::entry [dict get [arc [small] INV_X1] tables cell_rise] 0.05 0.0234
} -returnCodes error -match glob -result {*not a grid point*}

test char-7.3 {a table one value short fails} -body {
    small short_table.lib
} -returnCodes error -match glob -result {*cell_rise from A holds 3 values*}

test char-7.4 {a garbled group fails} -body {
    small garbled.lib
} -returnCodes error -match glob -result {*expected*}

test char-7.5 {a truncated file fails} -body {
    small truncated.lib
} -returnCodes error -match glob -result {*expected*}

test char-7.6 {a missing file fails} -body {
    small none.lib
} -returnCodes error -match glob -result {*no such file}

test char-7.7 {a cell that the library lacks fails} -body {
    liberty::cell_named [small] nokit_inv
} -returnCodes error -match glob -result {*has no cell nokit_inv}

test char-7.8 {a stray character in a value fails} -body {
    small stray.lib
} -returnCodes error -match glob -result {*expected ";" but found "="*}

test char-7.9 {a quote that is not closed fails} -body {
    small open_quote.lib
} -returnCodes error -match glob -result {*expected ";" but found "\""*}

test char-7.10 {a pin group of two pins fails} -body {
    small two_pins.lib
} -returnCodes error -match glob -result {*a pin group names 2 pins, and one is read}

test char-7.11 {an attribute given twice in one group fails} -body {
    small area_twice.lib
} -returnCodes error -match glob -result {*cell INV_X1: area is given twice in one group}

# VERILOG
proc model {cell {file small.lib}} {
    char::verilog_text [char::describe $cell] [liberty::cell_named [small $file] $cell] test
}

test char-8.1 {specify gives the rise then the fall at the point} -body {
    regexp -inline -line {^\s*\(A => Y\).*$} [model INV_X1]
} -result {{    (A => Y) = (0.200, 0.100);}}

test char-8.2 {a when becomes the path's condition} -body {
    regexp -inline -line {^\s*if .*$} [model BUF_X2]
} -result {{    if (~A & A) (A => Y) = (4.000, 8.000);}}

test char-8.3 {an arc without cell_fall fails} -body {
    model INV_X1 no_fall.lib
} -returnCodes error -match glob -result {*has no cell_fall}

test char-8.4 {a cell missing from the Liberty fails} -body {
    char::verilog_main [list -lib [file join $cases small.lib] -out $scratch TIEHI]
} -returnCodes error -match glob -result {*has no cell TIEHI}

# Each committed delay is the typical table's entry at the kit point,
# output rise first, and a conditional path takes the arc of its when.
test char-8.5 {the committed models hold the typical tables at the point} -body {
    set library [liberty::read [file join $root lib stageslice_typ_1p20V_25C.lib]]
    set problems {}
    set count 0
    foreach path [lsort [glob -directory [file join $root verilog] *.v]] {
        set name [file rootname [file tail $path]]
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach {- condition related output rise fall} [regexp -all -inline -line \
                {^\s*(?:if \((.*)\) )?\((\w+) => (\w+)\) = \(([0-9.]+)(?:, ([0-9.]+))?\);} $text] {
            incr count
            set found 0
            foreach timing [dict get [liberty::cell_named $library $name] pins $output timings] {
                if {[dict get $timing related_pin] ne $related} continue
                set when [expr {[dict exists $timing when] ? [char::verilog_condition [dict get $timing when]] : {}}]
                if {$when ne $condition} continue
                incr found
                # A path with one delay is an arc that only raises its output
                foreach table {cell_rise cell_fall} printed [list $rise $fall] {
                    if {$printed eq {} && ![dict exists $timing tables $table]} continue
                    set wanted [format %.3f [liberty::entry [dict get $timing tables $table] 0.0966 0.0234]]
                    if {$printed ne $wanted} {
                        lappend problems "$name $related $condition $table $printed $wanted"
                    }
                }
            }
            if {$found != 1} {
                lappend problems "$name $related $condition matches $found arcs"
            }
        }
    }
    list $count $problems
} -result {55 {}}

# STATE-HOLDING CELLS
proc c2_netlist {} {
    file join $::cases c2_schematic.spice
}

proc c2_arc {name} {
    foreach arc [dict get [char::describe C2_X1] arcs] {
        if {[dict get $arc name] eq $name} {
            return $arc
        }
    }
}

proc c2_with {args} {
    set body [dict merge {ports {A B Y VDD VSS} kind state inputs {A B} outputs Y
        function {Y IQ} next {IQ {(A&B)|((A|B)&IQ)}}
        arcs {{related A output Y sense positive_unate states {{B 0 IQ 1} {B 1 IQ 0}}}
              {related B output Y sense positive_unate states {{A 0 IQ 1} {A 1 IQ 0}}}}} $args]
    char::cell NOKIT_C2 $body
    char::describe NOKIT_C2
}

test char-9.1 {each edge of A starts from the state that makes it switch} -body {
    dict get [c2_arc A] cases
} -result {rise {{B 1 IQ 0}} fall {{B 0 IQ 1}}}

test char-9.2 {B is set from the forcing levels before A moves} -body {
    list [char::preset_levels [char::describe C2_X1] [c2_arc A] {B 1 IQ 0} rise] \
        [char::preset_levels [char::describe C2_X1] [c2_arc A] {B 0 IQ 1} fall]
} -result {{B {0 1}} {B {1 0}}}

test char-9.3 {the arc deck holds A and B at their final levels for the operating point, then moves B during the preset, before A's edge} -body {
    set points [char::schedule [char::describe C2_X1] [c2_arc A] typ_1p20V_25C 0.0966 0.0234]
    set deck [char::arc_deck [char::describe C2_X1] [c2_arc A] typ_1p20V_25C [c2_netlist] $points]
    list [regexp -all -inline -line {^\s*alter @vB.*$} $deck] \
        [regexp -all -inline -line {^  alter @vA.*$} $deck] \
        [llength [regexp -all -inline -line {td=1.0n} $deck]]
} -result {{{  alter @vB[pwl] = [ 0 0 1n 0 ]} {  alter @vB[pwl] = [ 0 1.2 0.1n 1.2 0.2n 0 ]} {  alter @vB[pwl] = [ 0 1.2 1n 1.2 ]} {  alter @vB[pwl] = [ 0 0 0.1n 0 0.2n 1.2 ]}} {{  alter @vA[pwl] = [ 0 0 1n 0 ]} {  alter @vA[pwl] = [ 0 1.20 1.05n 1.20 $ends[$k] 0 ]} {  alter @vA[pwl] = [ 0 1.20 1n 1.20 ]} {  alter @vA[pwl] = [ 0 0 1.05n 0 $ends[$k] 1.20 ]}} 8}

test char-9.4 {the hold run visits every held state after its forcing levels} -body {
    lmap step [char::hold_steps [char::describe C2_X1]] {
        list [char::state_text [dict get $step inputs]] [dict get $step expected]
    }
} -result {{!A&!B 0} {!A&B 0} {A&B 1} {!A&B 1} {!A&!B 0} {A&!B 0} {A&B 1} {A&!B 1}}

test char-9.5 {leakage states tell the held states apart by the output} -body {
    lmap entry [char::leakage_states [char::describe C2_X1]] {char::state_text [dict get $entry when]}
} -result {!A&!B&!Y !A&B&!Y !A&B&Y A&!B&!Y A&!B&Y A&B&Y}

proc hold_found {args} {
    set found {}
    set k 0
    foreach level $args {
        dict set found h[incr k] level $level
    }
    return $found
}

set two_steps {{inputs {A 1 B 1} expected 1} {inputs {A 1 B 0} expected 1}}

test char-9.6 {a held level within 2 % of its rail passes} -body {
    char::hold_figures $two_steps [hold_found 1.2 1.1761] 1.2
} -result {1.2 1.176}

test char-9.7 {a held level just over 2 % short of its rail fails} -body {
    char::hold_figures $two_steps [hold_found 1.2 1.1759] 1.2
} -returnCodes error -match glob -result {*after step 2 (A&!B), not within 2.0 % of 1.2 V}

test char-9.8 {a low level just over 2 % off ground fails} -body {
    char::hold_figures {{inputs {A 0 B 1} expected 0}} [hold_found 0.0241] 1.2
} -returnCodes error -match glob -result {*after step 1 (!A&B), not within 2.0 % of 0 V}

test char-9.9 {a hold log without a step fails} -body {
    char::measurements [makeFile "CHAR h1 level=1.2\n" hold_cut.log $scratch] {h1 h2} level
} -returnCodes error -match glob -result {*no measurement line for h2}

test char-9.10 {a garbled hold level fails} -body {
    char::measurements [makeFile "CHAR h1 level=1.2v\n" hold_garbled.log $scratch] h1 level
} -returnCodes error -match glob -result {*level of h1 is "1.2v", not a number}

test char-9.11 {the C-element drawn by hand holds every state} -body {
    set result [char::characterise_hold [char::describe C2_X1] typ_1p20V_25C [c2_netlist] \
        [file join $scratch hold_good]]
    dict get $result expected
} -result {0 0 1 1 0 0 1 1}

test char-9.12 {an AND gate in its place fails the hold run} -body {
    char::characterise_hold [char::describe C2_X1] typ_1p20V_25C [file join $cases c2_and.spice] \
        [file join $scratch hold_and]
} -returnCodes error -match glob -result {*after step 4 (!A&B), not within 2.0 % of 1.2 V}

test char-9.13 {a held state's leakage deck sets the output by a nodeset} -body {
    set entry [lindex [char::leakage_states [char::describe C2_X1]] 2]
    set deck [char::held_leakage_deck [char::describe C2_X1] typ_1p20V_25C [c2_netlist] $entry]
    regexp -all -inline -line {^(?:vA|vB|\.nodeset) .*$} $deck
} -result {{vA A 0 0} {vB B 0 1.2} {.nodeset v(Y)=1.2}}

test char-9.14 {leakage of an AND gate in its place fails at the first held state} -body {
    char::characterise_leakage [char::describe C2_X1] typ_1p20V_25C [file join $cases c2_and.spice] \
        [file join $scratch leakage_and]
} -returnCodes error -match glob -result {*s3/ngspice.log: the operating point puts Y at * V, not in the state !A&B&Y}

test char-9.15 {the statetable holds where the inputs differ} -body {
    regexp -all -inline {[LH] [LH] : - : [LHN]} [char::statetable_text [char::describe C2_X1]]
} -result {{L L : - : L} {L H : - : N} {H L : - : N} {H H : - : H}}

test char-9.16 {a next state that toggles fails the statetable} -body {
    char::statetable_text {name NOKIT_T inputs {A B} next {IQ {(A&B)^IQ}}}
} -returnCodes error -match glob -result {*toggles with A&B*}

test char-9.17 {a side state that does not switch the output fails} -body {
    c2_with arcs {{related A output Y sense positive_unate states {{B 1 IQ 0} {B 1 IQ 1}}}
        {related B output Y sense positive_unate states {{A 0 IQ 1} {A 1 IQ 0}}}}
} -returnCodes error -match glob -result {*arc A lists the side states*}

test char-9.18 {a next-state function on a logic cell fails} -body {
    c2_with kind logic
} -returnCodes error -match glob -result {*goes with kind state, and only there}

test char-9.19 {an internal node named as a port fails} -body {
    c2_with ports {A B Y IQ VDD VSS} inputs {A B IQ}
} -returnCodes error -match glob -result {*internal node IQ is also a port}

test char-9.20 {a hold run of a cell that holds nothing fails} -body {
    char::characterise_hold [char::describe INV_X1] typ_1p20V_25C [c2_netlist] [file join $scratch hold_inv]
} -returnCodes error -match glob -result {*INV_X1 holds no state}

test char-9.21 {a state-holding cell without an arc from B fails} -body {
    c2_with arcs {{related A output Y sense positive_unate states {{B 0 IQ 1} {B 1 IQ 0}}}}
} -returnCodes error -match glob -result {*no arc from B to Y}

removeDirectory char_scratch
cleanupTests
