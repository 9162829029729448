package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases dynamic]
source [file join $root char char.tcl]
source [file join $root char merge.tcl]
source [file join $root char verilog.tcl]
source [file join $root char datasheet.tcl]
set scratch [makeDirectory dynamic_scratch]
set netlist [file join $cases CSA_CARRY_X1.spice]
set schematic_lib [file join $cases carry_typ.lib]

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

# The carry's description with some keys replaced, under another name
proc variant {name args} {
    set body [dict remove [char::describe CSA_CARRY_X1] name arcs]
    char::cell $name [dict merge $body $args]
    char::describe $name
}

proc arc_named {description name} {
    foreach arc [dict get $description arcs] {
        if {[dict get $arc name] eq $name} {
            return $arc
        }
    }
    error "no arc $name"
}

# One point of an operand edge, S_T rising with C and D true
proc point {args} {
    dict merge [dict create edge rise state {S_F 0 C_T 1 C_F 0 D_T 1 D_F 0 PC_N 1} outputs {Y_T DONE} \
        slew 0.0966 load 0.0234 ramp 0.161 begin 0.181 middle 0.2615 stop 4.278] $args
}

# One point of PC_N's fall with S, C and D true, at the slow corner
proc fall_point {args} {
    dict merge [dict create edge fall state {S_T 1 S_F 0 C_T 1 C_F 0 D_T 1 D_F 0} outputs {Y_T DONE} \
        slew 0.0186 load 0.001 ramp 0.031 begin 3.111 middle 3.1265 stop 6.142] $args
}

proc fall_values {args} {
    dict merge {tin 3.1265e-9 qin 2e-15 qvdd -1e-14 iin0 0 ivdd0 0 tend 3.6e-9
        tout0 3.44e-9 tearly0 3.40e-9 tlate0 3.48e-9 ystart0 1.08 yend0 0
        tout2 3.45e-9 tearly2 3.41e-9 tlate2 3.47e-9 ystart2 1.08 yend2 0} $args
}

proc values {args} {
    dict merge {tin 2.615e-10 qin -3.5e-15 qvdd -2.5e-14 iin0 0 ivdd0 0 tend 1.2e-9
        tout0 5.6e-10 tearly0 5.0e-10 tlate0 6.2e-10 ystart0 0 yend0 1.2
        tout2 5.9e-10 tearly2 5.3e-10 tlate2 6.5e-10 ystart2 0 yend2 1.2} $args
}

# ARCS FROM THE FUNCTION
test dynamic-1.1 {the carry's arcs: each operand raises both rails and DONE, PC_N moves them both ways} -body {
    set description [char::describe CSA_CARRY_X1]
    lmap arc [dict get $description arcs] {
        list [dict get $arc name] [llength [dict get $arc cases rise]] [llength [dict get $arc cases fall]]
    }
} -result {{S_T_Y_T 3 0} {S_T_Y_F 1 0} {S_T_DONE 4 0} {S_F_Y_T 1 0} {S_F_Y_F 3 0} {S_F_DONE 4 0} {C_T_Y_T 3 0} {C_T_Y_F 1 0} {C_T_DONE 4 0} {C_F_Y_T 1 0} {C_F_Y_F 3 0} {C_F_DONE 4 0} {D_T_Y_T 3 0} {D_T_Y_F 1 0} {D_T_DONE 4 0} {D_F_Y_T 1 0} {D_F_Y_F 3 0} {D_F_DONE 4 0} {PC_N_Y_T 4 4} {PC_N_Y_F 4 4} {PC_N_DONE 8 8}}

test dynamic-1.2 {an operand's side states hold its partner low and PC_N high} -body {
    dict get [arc_named [char::describe CSA_CARRY_X1] S_T_Y_F] states
} -result {{C_T 0 C_F 1 D_T 0 D_F 1 S_F 0 PC_N 1}}

test dynamic-1.3 {one run for each input and one for leakage} -body {
    char::jobs CSA_CARRY_X1
} -result {S_T S_F C_T C_F D_T D_F PC_N leakage}

test dynamic-1.4 {a carry that two operands decide before the third fails} -body {
    variant EARLY_CARRY function {
        Y_T {PC_N&((S_T&C_T)|(S_T&C_F&D_T)|(S_F&C_T&D_T))}
        Y_F {PC_N&((S_F&C_F&(D_F|D_T))|(S_F&C_T&D_F)|(S_T&C_F&D_F))}
        DONE {PC_N&(S_T|S_F)&(C_T|C_F)&(D_T|D_F)}
    }
} -returnCodes error -match glob -result {*Y_T is high with S_T&!S_F&C_T&!C_F&!D_T&!D_F&PC_N, while the pair D_T D_F is at the spacer}

test dynamic-1.5 {an output that falls as PC_N rises fails} -body {
    variant FALLING function {
        Y_T {PC_N&((S_T&C_T&(D_T|D_F))|(S_T&C_F&D_T)|(S_F&C_T&D_T))}
        Y_F {PC_N&((S_F&C_F&(D_F|D_T))|(S_F&C_T&D_F)|(S_T&C_F&D_F))}
        DONE {!PC_N&(S_T|S_F)&(C_T|C_F)&(D_T|D_F)}
    }
} -returnCodes error -match glob -result {*DONE moves against PC_N with *, so the cell is not monotonic}

test dynamic-1.6 {a precharge pin that is not an input fails} -body {
    variant NO_PIN precharge PRE
} -returnCodes error -match glob -result {*the precharge pin PRE is not an input}

test dynamic-1.7 {pairs that leave out an operand fail} -body {
    variant SHORT_PAIRS pairs {{S_T S_F} {C_T C_F}}
} -returnCodes error -match glob -result {*do not hold each operand input once}

test dynamic-1.8 {a pair of three pins fails} -body {
    variant WIDE_PAIR pairs {{S_T S_F C_T} {C_F D_T} {D_F}}
} -returnCodes error -match glob -result {*is not two pins}

test dynamic-1.9 {listed arcs on a precharged cell fail} -body {
    variant LISTED arcs {{related S_T output Y_T sense positive_unate}}
} -returnCodes error -match glob -result {*arcs follow from its function*}

test dynamic-1.10 {a precharge pin on a logic cell fails} -body {
    variant LOGIC kind logic
} -returnCodes error -match glob -result {*precharge pin goes with kind dynamic, and only there}

# OWN INDEX
test dynamic-2.1 {the carry's index ends at max_capacitance and max_transition} -body {
    char::grid_of [char::describe CSA_CARRY_X1]
} -result {{0.0186 0.04 0.0966 0.174 0.3294} {0.001 0.004 0.01 0.0234}}

test dynamic-2.2 {an index value off the library's grid fails} -body {
    variant OFF_GRID index {slews {0.0186 0.05} loads {0.001 0.0234}}
} -returnCodes error -match glob -result {*index value 0.05 is not one of the library's slews}

test dynamic-2.3 {an index out of order fails} -body {
    variant OUT_OF_ORDER index {slews {0.0186 0.0966} loads {0.0234 0.001}}
} -returnCodes error -match glob -result {*index loads are not in rising order}

test dynamic-2.4 {an index of one load fails} -body {
    variant ONE_LOAD index {slews {0.0186 0.0966} loads {0.0234}}
} -returnCodes error -match glob -result {*fewer than two loads}

test dynamic-2.5 {a garbled index fails} -body {
    variant GARBLED index {slews {0.0186 0.0966}}
} -returnCodes error -match glob -result {*does not give exactly slews and loads}

# EDGE DECKS
test dynamic-3.1 {every edge deck starts in precharge: PC_N low at time 0} -body {
    set description [char::describe CSA_CARRY_X1]
    set bad {}
    foreach related {S_T PC_N} {
        set points [char::edge_schedule $description $related {0.0186 0.3294} {0.001 0.0234}]
        set deck [char::edge_deck $description $related typ_1p20V_25C $netlist $points]
        foreach line [lsearch -all -inline [split $deck \n] {alter @vPC_N*}] {
            if {![string match {alter @vPC_N\[pwl\] = \[ 0 0 *} $line]} {
                lappend bad $line
            }
        }
    }
    set bad
} -result {}

test dynamic-3.2 {an operand edge comes after PC_N has risen, and PC_N falls 3 ns plus 30 ns for each pF after that} -body {
    set description [char::describe CSA_CARRY_X1]
    set operand [lindex [char::edge_schedule $description D_T 0.0966 0.0234] 0]
    set falls {}
    foreach point [char::edge_schedule $description PC_N 0.0966 {0.001 0.0234}] {
        if {[dict get $point edge] eq "fall"} {
            lappend falls $point
        }
    }
    list [format %.4f [dict get $operand begin]] [format %.4f [dict get [lindex $falls 0] begin]] \
        [format %.4f [dict get [lindex $falls end] begin]]
} -result {0.1810 3.1110 3.7830}

test dynamic-3.3 {one transient measures every output that the edge moves} -body {
    set description [char::describe CSA_CARRY_X1]
    lmap group [char::edge_groups $description S_T] {list [dict get $group state] [dict get $group outputs]}
} -result {{{C_T 1 C_F 0 D_T 1 D_F 0 S_F 0 PC_N 1} {Y_T DONE}} {{C_T 1 C_F 0 D_T 0 D_F 1 S_F 0 PC_N 1} {Y_T DONE}} {{C_T 0 C_F 1 D_T 1 D_F 0 S_F 0 PC_N 1} {Y_T DONE}} {{C_T 0 C_F 1 D_T 0 D_F 1 S_F 0 PC_N 1} {Y_F DONE}}}

test dynamic-3.4 {an edge deck clears its stop conditions after each point} -body {
    set description [char::describe CSA_CARRY_X1]
    set deck [char::edge_deck $description D_F typ_1p20V_25C $netlist \
        [char::edge_schedule $description D_F {0.0186 0.3294} 0.001]]
    list [regexp -all {\nstop when} $deck] [regexp -all {\ndelete all} $deck]
} -result {8 8}

# FIGURES OF ONE POINT
test dynamic-4.1 {both outputs of the edge get the delay from the input's middle and the whole energy} -body {
    set figures [char::edge_figures [char::describe CSA_CARRY_X1] [point] [values] 1.2]
    list [format %.1f [expr {1000 * [dict get $figures outputs Y_T delay]}]] \
        [format %.1f [expr {1000 * [dict get $figures outputs DONE delay]}]] \
        [format %.1f [expr {1000 * [dict get $figures outputs DONE slew]}]] \
        [format %.3f [expr {1000 * [dict get $figures capacitance]}]] \
        [format %.2f [expr {1000 * [dict get $figures energy]}]]
} -result {298.5 328.5 120.0 2.917 -37.39}

test dynamic-4.2 {the supply's energy, less both loads' CV2, by hand} -body {
    # 1.2 V x 25 fC = 30 fJ, less 2 x 23.4 fF x 1.2 V x 1.2 V = 67.39 fJ
    set figures [char::edge_figures [char::describe CSA_CARRY_X1] [point] [values qvdd -5e-14] 1.2]
    format %.2f [expr {1000 * [dict get $figures energy]}]
} -result {-7.39}

test dynamic-4.3 {a rail that starts just over 10 % off ground fails} -body {
    char::edge_figures [char::describe CSA_CARRY_X1] [point] [values ystart0 0.121] 1.2
} -returnCodes error -match glob -result {*Y_T starts at 0.121 V, not at 0 V*}

test dynamic-4.4 {a rail within 10 % of ground at the edge passes} -body {
    dict size [char::edge_figures [char::describe CSA_CARRY_X1] [point] [values ystart0 0.119] 1.2]
} -result 3

test dynamic-4.5 {DONE short of its rail at the run's end fails} -body {
    char::edge_figures [char::describe CSA_CARRY_X1] [point] [values yend2 1.17] 1.2
} -returnCodes error -match glob -result {*DONE is at 1.17 V at the run's end*}

test dynamic-4.6 {an input source that takes charge back on its rise fails} -body {
    char::edge_figures [char::describe CSA_CARRY_X1] [point] [values qin 3.5e-15] 1.2
} -returnCodes error -match glob -result {*gives a charge of *on its rise*}

test dynamic-4.7 {an edge log without an output's measurements fails} -body {
    set folder [file join $scratch nofield]
    file mkdir $folder
    set log [file join $folder ngspice.log]
    set handle [open $log w]
    puts $handle "CHAR p1 tin=1e-10 qin=-1e-15 qvdd=-1e-14 iin0=0 ivdd0=0 tend=1e-9"
    close $handle
    char::measurements $log p1 {tin qin qvdd iin0 ivdd0 tend tout0}
} -returnCodes error -match glob -result {*p1 has no tout0*}

test dynamic-4.8 {a rail just over 0.5 % short of VDD as PC_N falls fails} -body {
    char::edge_figures [char::describe CSA_CARRY_X1] [fall_point] [fall_values ystart0 1.0745] 1.08
} -returnCodes error -match glob -result {*Y_T is at 1.0745 V as the precharge pin falls, not yet within 0.5 % of 1.08 V*}

test dynamic-4.9 {DONE just over 0.5 % short of VDD as PC_N falls fails} -body {
    char::edge_figures [char::describe CSA_CARRY_X1] [fall_point] [fall_values ystart2 1.0745] 1.08
} -returnCodes error -match glob -result {*DONE is at 1.0745 V as the precharge pin falls*}

test dynamic-4.10 {outputs just within 0.5 % of VDD as PC_N falls pass} -body {
    set figures [char::edge_figures [char::describe CSA_CARRY_X1] [fall_point] \
        [fall_values ystart0 1.0747 ystart2 1.0747] 1.08]
    format %.1f [expr {1000 * [dict get $figures outputs Y_T delay]}]
} -result 313.5

# LEAKAGE
test dynamic-5.1 {leakage states: precharge, the spacer with PC_N high, then each valid code} -body {
    set states [char::dynamic_states [char::describe CSA_CARRY_X1]]
    list [llength $states] [char::state_text [lindex $states 0]] [char::state_text [lindex $states 1]] \
        [char::state_text [lindex $states 2]]
} -result {10 !S_T&!S_F&!C_T&!C_F&!D_T&!D_F&!PC_N !S_T&!S_F&!C_T&!C_F&!D_T&!D_F&PC_N S_T&!S_F&C_T&!C_F&D_T&!D_F&PC_N}

test dynamic-5.2 {the spacer-state leakage deck starts in precharge and ends with both rails low} -body {
    set description [char::describe CSA_CARRY_X1]
    set state [lindex [char::dynamic_states $description] 1]
    set deck [char::dynamic_leakage_deck $description typ_1p20V_25C $netlist $state]
    set folder [file join $scratch spacer]
    set log [char::ngspice $folder $deck]
    set values [dict get [char::measurements $log s {power start0 end0 start1 end1 start2 end2}] s]
    list [regexp -line {^vPC_N PC_N 0 pwl\(0 0 } $deck] \
        {*}[lmap key {start0 start1 end0 end1 end2} {expr {abs([dict get $values $key]) < 0.01}}]
} -result {1 1 1 1 1 1}

test dynamic-5.4 {the extracted cell's spacer-state leakage deck ends with both rails low, at both corners} -body {
    set description [char::describe CSA_CARRY_X1]
    set state [lindex [char::dynamic_states $description] 1]
    set extracted [file join $root build extracted CSA_CARRY_X1.spice]
    set levels {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set log [char::ngspice [file join $scratch extracted_$corner] \
            [char::dynamic_leakage_deck $description $corner $extracted $state]]
        set values [dict get [char::measurements $log s {power start0 end0 start1 end1 start2 end2}] s]
        lappend levels {*}[lmap key {end0 end1 end2} {expr {abs([dict get $values $key]) < 0.01}}]
    }
    set levels
} -result {1 1 1 1 1 1}

test dynamic-5.3 {a plain operating point with PC_N high, S at the spacer and C_T, D_F high settles with both rails high} -body {
    # Why the decks go through precharge: the tree is off, and each node
    # is a latch that the operating point may leave in either state.
    set description [char::describe CSA_CARRY_X1]
    set lines [list [char::header $description typ_1p20V_25C $netlist]]
    foreach pin {S_T S_F C_T C_F D_T D_F} level {0 0 1.2 0 0 1.2} {
        lappend lines "v$pin $pin 0 $level"
    }
    lappend lines "vPC_N PC_N 0 1.2" .control "set num_threads=1" op \
        "echo \"CHAR s y_t=\$&v(Y_T) y_f=\$&v(Y_F)\"" quit .endc .end
    set log [char::ngspice [file join $scratch plain] [join $lines \n]]
    set values [dict get [char::measurements $log s {y_t y_f}] s]
    list [expr {[dict get $values y_t] > 1.1}] [expr {[dict get $values y_f] > 1.1}]
} -result {1 1}

# LIBERTY AND VERILOG
test dynamic-6.1 {an operand's falling capacitance is taken as its rising one} -body {
    set result {cell CSA_CARRY_X1 arc S_T rise_capacitance {0.003 0.002 0.004}
        arcs {{related S_T output Y_T} {related S_T output DONE}}}
    lmap arc [char::arc_results [char::describe CSA_CARRY_X1] $result] {dict get $arc fall_capacitance}
} -result {{0.003 0.002 0.004} {0.003 0.002 0.004}}

test dynamic-6.2 {PC_N keeps its own falling capacitance} -body {
    set result {cell CSA_CARRY_X1 arc PC_N rise_capacitance {0.004 0.003 0.005}
        fall_capacitance {0.0035 0.003 0.004} arcs {{related PC_N output DONE}}}
    dict get [lindex [char::arc_results [char::describe CSA_CARRY_X1] $result] 0] fall_capacitance
} -result {0.0035 0.003 0.004}

test dynamic-6.3 {the header holds the library's templates and the carry's own} -body {
    set text [char::header_text test typ_1p20V_25C test [list [char::grid_of [char::describe CSA_CARRY_X1]] \
        [char::grid_of [char::describe INV_X1]]]]
    regexp -all -inline {\w+_template \(\w+\)} $text
} -result {{lu_table_template (delay_template_8x9)} {power_lut_template (energy_template_8x9)} {lu_table_template (delay_template_5x4)} {power_lut_template (energy_template_5x4)}}

test dynamic-6.4 {the merged Liberty gives operand arcs as combinational_rise with rise tables only} -body {
    set library [liberty::read $schematic_lib]
    set cell [liberty::cell_named $library CSA_CARRY_X1]
    set kinds {}
    foreach output {Y_T Y_F DONE} {
        foreach timing [dict get $cell pins $output timings] {
            lappend kinds [dict get $timing related_pin]:[dict get $timing timing_type]:[lsort [dict keys [dict get $timing tables]]]
        }
    }
    lsort -unique [lmap kind $kinds {regsub {^[SCD]_[TF]:} $kind OPERAND:}]
} -result {{OPERAND:combinational_rise:cell_rise rise_transition} {PC_N:combinational:cell_fall cell_rise fall_transition rise_transition}}

test dynamic-6.5 {an operand path has one delay, a PC_N path the rise and the fall} -body {
    set library [liberty::read $schematic_lib]
    set lines [char::specify_lines [char::describe CSA_CARRY_X1] [liberty::cell_named $library CSA_CARRY_X1]]
    list [regexp {^\s+\(S_T => Y_T\) = \([0-9.]+\);$} [lindex $lines 0]] \
        [regexp {^\s+\(PC_N => Y_T\) = \([0-9.]+, [0-9.]+\);$} [lindex $lines 6]]
} -result {1 1}

# DATASHEET
test dynamic-7.1 {the function table lists the eight valid codes} -body {
    set library [char::sheet_library $schematic_lib]
    set text [char::precharged_text [char::sheet_cell $library CSA_CARRY_X1] CSA_CARRY_X1 [char::describe CSA_CARRY_X1]]
    regexp -all -inline -line {^[TF]  [TF]  [TF] .*$} $text
} -result {{T  T  T  1    0    1} {T  T  F  1    0    1} {T  F  T  1    0    1} {T  F  F  0    1    1} {F  T  T  1    0    1} {F  T  F  0    1    1} {F  F  T  0    1    1} {F  F  F  0    1    1}}

test dynamic-7.2 {bench figures without the run that made them fail} -body {
    char::bench_figures [file join $cases no_run.txt]
} -returnCodes error -match glob -result {*does not name the run*}

test dynamic-7.3 {a garbled bench figure fails} -body {
    char::bench_figures [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:3: "CSA_CARRY_X1 typ_1p20V_25C droop_margin_mv 3o5" is not CELL CORNER FIGURE VALUE}

test dynamic-7.4 {a datasheet of the carry without bench figures fails} -body {
    char::datasheet_main [list -typical $schematic_lib -slow $schematic_lib -kit $schematic_lib \
        -out [file join $scratch sheets] CSA_CARRY_X1]
} -returnCodes error -match glob -result {*bench figures hold nothing for CSA_CARRY_X1}

test dynamic-7.5 {a bench figure missing at every corner fails} -body {
    set bench [char::bench_figures [file join $cases no_droop.txt]]
    char::bench_text CSA_CARRY_X1 {typ_1p20V_25C slow_1p08V_125C} $bench
} -returnCodes error -match glob -result {*give no droop_margin_mv for CSA_CARRY_X1}

test dynamic-7.6 {a rise-only arc is weighed by its rise alone} -body {
    set arcs {{related S_T output Y_T when {} edges rise cell_rise 300}
        {related PC_N output Y_T when {} edges {rise fall} cell_rise 250 cell_fall 280}}
    list [dict get [char::slowest_arc $arcs] related] [dict get [char::slowest_arc [lreverse $arcs]] related]
} -result {S_T S_T}

test dynamic-7.7 {a slower PC_N fall is picked over a rise-only arc, in both orders} -body {
    set arcs {{related S_T output Y_T when {} edges rise cell_rise 300}
        {related PC_N output Y_T when {} edges {rise fall} cell_rise 250 cell_fall 301}}
    list [dict get [char::slowest_arc $arcs] edge] [dict get [char::slowest_arc [lreverse $arcs]] edge]
} -result {fall fall}

test dynamic-7.8 {bench figures of a cell whose leaf bench word is not written fail} -body {
    set figures [dict create typ_1p20V_25C {hold_margin_mv 609.4 done_after_rail_rise_ps 69.0
        done_after_rail_fall_ps 16.2 droop_margin_mv 269.8 vm_inv_v 0.609 vm_nand_v 0.677}]
    set bench [dict create run {a run} figures [dict create CSA_SUM_X1 $figures]]
    char::bench_text CSA_SUM_X1 typ_1p20V_25C $bench
} -returnCodes error -match glob -result {*names no leaf bench word for CSA_SUM_X1}

cleanupTests
