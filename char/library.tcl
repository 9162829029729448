package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] tech pin_access.tcl]

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # CORNERS
    variable corners {
        typ_1p20V_25C   {section mos_tt vdd 1.20 temp 25}
        slow_1p08V_125C {section mos_ss vdd 1.08 temp 125}
    }

    # GRID AND THRESHOLDS
    variable slews {0.0186 0.04 0.0966 0.174 0.3294 0.6408 1.263 2.5074} ;# ns
    variable loads {0.001 0.004 0.01 0.0234 0.039 0.0648 0.108 0.18 0.3} ;# pF
    variable thresholds {input 50 output 50 lower 20 upper 80}      ;# percent of swing

    variable cells [dict create]
    variable likes [dict create]   ;# our cell: its like kit cell and our pins with the kit's
    variable kinds {logic tie tap fill state dynamic}
    variable keys {ports inputs outputs supplies kind function next arcs verilog footprint window
        precharge pairs index edge}
}

proc char::fail {message} {
    return -code error -errorcode {CHAR FAIL} "char: $message"
}

# A file of the kit under PDK_ROOT
proc char::kit_file {args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 {*}$args]
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    return $path
}

# Leading -key value pairs of a command line; returns the options and the
# words after them
proc char::options {arguments defaults allowed required usage} {
    set options $defaults
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments key value]
        if {$key ni $allowed || $value eq {}} {
            fail "unknown option or missing value at $key; $usage"
        }
        dict set options $key $value
    }
    foreach key $required {
        if {![dict exists $options $key]} {
            fail "$key is missing; $usage"
        }
    }
    list $options $arguments
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "no corner $name (known: [dict keys $corners])"
    }
    dict get $corners $name
}

# GRID POINTS
proc char::check_point {slew load} {
    variable slews
    variable loads
    foreach {value axis unit} [list $slew $slews ns $load $loads pF] {
        if {![string is double -strict $value]} {
            fail "grid value $value is not a number"
        }
        set low [lindex $axis 0]
        set high [lindex $axis end]
        if {$value < $low || $value > $high} {
            fail "grid value $value $unit lies outside the table range $low to $high $unit"
        }
    }
}

# CELL DESCRIPTIONS
proc char::cell {name body} {
    variable cells
    variable kinds
    variable keys
    if {[llength $body] % 2} {
        fail "$name: the description is not a list of keys and values"
    }
    set description [dict merge {supplies {VDD VSS} inputs {} outputs {} function {} next {}
        arcs {} verilog {} footprint {} window {3 40} precharge {} pairs {} index {} edge {}} $body]
    foreach key [dict keys $description] {
        if {$key ni $keys} {
            fail "$name: unknown key $key"
        }
    }
    foreach key {ports kind} {
        if {![dict exists $description $key]} {
            fail "$name: no $key"
        }
    }
    set kind [dict get $description kind]
    if {$kind ni $kinds} {
        fail "$name: kind $kind is not one of $kinds"
    }
    set ports [dict get $description ports]
    foreach group {inputs outputs supplies} {
        foreach pin [dict get $description $group] {
            if {$pin ni $ports} {
                fail "$name: $group names $pin, which is not a port"
            }
        }
    }
    if {[llength $ports] != [llength [concat {*}[dict values [dict filter $description key inputs outputs supplies]]]]} {
        fail "$name: ports $ports are not each exactly one input, output or supply"
    }
    foreach job {leakage hold} {
        if {$job in $ports} {
            fail "$name: a pin named $job would share the $job run folder"
        }
    }
    set next [dict get $description next]
    if {($kind eq "state") != ([dict size $next] > 0)} {
        fail "$name: a next-state function goes with kind state, and only there"
    }
    if {[dict size $next] > 1} {
        fail "$name: only one internal node is characterised, not [dict keys $next]"
    }
    foreach node [dict keys $next] {
        if {$node in $ports} {
            fail "$name: the internal node $node is also a port"
        }
    }
    check_dynamic $name $description
    check_index $name [dict get $description index]
    dict set description name $name
    dict set description arcs [arc_list $description]
    dict set cells $name $description
}

# A precharged cell names its precharge pin (active low) and its dual-rail
# operand pairs, and its arcs follow from its function
proc char::check_dynamic {name description} {
    set precharge [dict get $description precharge]
    set pairs [dict get $description pairs]
    set inputs [dict get $description inputs]
    if {([dict get $description kind] eq "dynamic") != ($precharge ne {})} {
        fail "$name: a precharge pin goes with kind dynamic, and only there"
    }
    if {$precharge eq {}} {
        if {[llength $pairs]} {
            fail "$name: operand pairs go with kind dynamic, and only there"
        }
        return
    }
    if {$precharge ni $inputs} {
        fail "$name: the precharge pin $precharge is not an input"
    }
    if {[llength [dict get $description arcs]]} {
        fail "$name: a dynamic cell's arcs follow from its function and are not listed"
    }
    set paired {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            fail "$name: the operand pair \{$pair\} is not two pins"
        }
        lappend paired {*}$pair
    }
    set operands [lsearch -all -inline -exact -not $inputs $precharge]
    if {[lsort $paired] ne [lsort $operands] || [llength [lsort -unique $paired]] != [llength $paired]} {
        fail "$name: the pairs \{$pairs\} do not hold each operand input once"
    }
}

# A cell's own index is a part of the library's grid
proc char::check_index {name index} {
    variable slews
    variable loads
    if {![llength $index]} return
    if {[catch {dict size $index}] || [lsort [dict keys $index]] ne {loads slews}} {
        fail "$name: the index \{$index\} does not give exactly slews and loads"
    }
    foreach axis {slews loads} {
        set values [dict get $index $axis]
        if {[llength $values] < 2} {
            fail "$name: the index has fewer than two $axis"
        }
        foreach value $values {
            if {$value ni [set $axis]} {
                fail "$name: the index value $value is not one of the library's $axis"
            }
        }
        if {[lsort -real $values] ne $values} {
            fail "$name: the index $axis are not in rising order"
        }
    }
}

# The slews and loads of a cell's tables
proc char::grid_of {description} {
    variable slews
    variable loads
    set index [dict get $description index]
    if {[llength $index]} {
        return [list [dict get $index slews] [dict get $index loads]]
    }
    list $slews $loads
}

proc char::load_cells {} {
    variable cells
    variable root
    if {![dict size $cells]} {
        source [file join $root char cells.tcl]
        source [file join $root char kitcells.tcl]
    }
}

proc char::describe {name} {
    variable cells
    load_cells
    if {![dict exists $cells $name]} {
        fail "no cell $name in char/cells.tcl or char/kitcells.tcl"
    }
    dict get $cells $name
}

# KIT CELLS LIKE OURS
# Describes a kit cell as the like of one of ours: the same function and
# arcs, with the kit's pin names (pins maps each of ours to the kit's) and
# the port order of its netlist.
proc char::like {ours kit pins ports} {
    variable likes
    set mine [describe $ours]
    if {[dict get $mine kind] ne "logic"} {
        fail "$kit: only a logic cell has a like kit cell, and $ours is [dict get $mine kind]"
    }
    foreach pin [concat [dict get $mine inputs] [dict get $mine outputs]] {
        if {![dict exists $pins $pin]} {
            fail "$kit: no kit pin stands for $pin of $ours"
        }
    }
    set functions [dict create]
    dict for {output function} [dict get $mine function] {
        dict set functions [dict get $pins $output] [rename_pins $function $pins]
    }
    set arcs [lmap arc [dict get $mine arcs] {
        set kitarc [dict create related [dict get $pins [dict get $arc related]] \
            output [dict get $pins [dict get $arc output]] sense [dict get $arc sense]]
        if {[dict get $arc when] ne {}} {
            dict set kitarc when [rename_pins [dict get $arc when] $pins]
            dict set kitarc name [rename_arc [dict get $arc name] [dict get $arc related] [dict get $kitarc related]]
        }
        dict set kitarc states [lmap state [dict get $arc states] {
            dict map {pin level} $state {
                set pin [dict get $pins $pin]
                set level
            }
        }]
    }]
    cell $kit [dict create ports $ports kind logic \
        inputs [lmap pin [dict get $mine inputs] {dict get $pins $pin}] \
        outputs [lmap pin [dict get $mine outputs] {dict get $pins $pin}] \
        function $functions window [dict get $mine window] arcs $arcs]
    dict set likes $ours [dict create cell $kit pins $pins]
}

# The kit cell like one of ours, as a dict of cell and pins; empty where
# the kit has none
proc char::like_of {ours} {
    variable likes
    load_cells
    if {![dict exists $likes $ours]} {
        return {}
    }
    dict get $likes $ours
}

# An arc's name with its related pin's name swapped for the kit's
proc char::rename_arc {name ours theirs} {
    if {![string match ${ours}_* $name]} {
        fail "the arc $name is not named after its related pin $ours"
    }
    return $theirs[string range $name [string length $ours] end]
}

# A function with its pin names mapped
proc char::rename_pins {function pins} {
    join [lmap token [tokens $function] {
        expr {[dict exists $pins $token] ? [dict get $pins $token] : $token}
    }] {}
}

# Arcs are checked against the function: each listed side state must make the
# output follow the related pin with the stated sense, and the list must hold
# every such state.
proc char::arc_list {description} {
    set name [dict get $description name]
    set kind [dict get $description kind]
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set functions [dict get $description function]
    set nodes [dict keys [dict get $description next]]
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            fail "$name: output $output has no function"
        }
        foreach pin [names [dict get $functions $output]] {
            if {$pin ni $inputs && $pin ni $nodes} {
                fail "$name: the function of $output names $pin, which is not an input"
            }
        }
    }
    dict for {node next} [dict get $description next] {
        foreach pin [names $next] {
            if {$pin ni $inputs && $pin ne $node} {
                fail "$name: the next state of $node names $pin, which is neither an input nor $node"
            }
        }
    }
    if {$kind in {logic state dynamic} && (![llength $inputs] || ![llength $outputs])} {
        fail "$name: a $kind cell needs inputs and outputs"
    }
    if {$kind eq "tie" && ([llength $inputs] || [llength $outputs] != 1)} {
        fail "$name: a tie cell has one output and no input"
    }
    if {$kind in {tap fill} && [llength $inputs] + [llength $outputs]} {
        fail "$name: a $kind cell has no logic pins"
    }

    if {$kind eq "dynamic"} {
        return [dynamic_arcs $description]
    }

    set arcs {}
    set seen {}
    foreach arc [dict get $description arcs] {
        set arc [dict merge {when {} states {{}}} $arc]
        foreach key {related output sense} {
            if {![dict exists $arc $key]} {
                fail "$name: an arc has no $key"
            }
        }
        lassign [lmap key {related output sense when states} {dict get $arc $key}] related output sense when states
        if {![dict exists $arc name]} {
            dict set arc name $related
        }
        set arcname [dict get $arc name]
        if {$arcname in {leakage hold}} {
            fail "$name: an arc named $arcname would share the $arcname run folder"
        }
        if {$arcname in $seen} {
            fail "$name: two arcs are named $arcname; give each a name"
        }
        lappend seen $arcname
        if {$related ni $inputs || $output ni $outputs} {
            fail "$name: arc $arcname runs from $related to $output, not from an input to an output"
        }
        if {$sense ni {positive_unate negative_unate}} {
            fail "$name: arc $arcname has sense $sense; only unate arcs are characterised"
        }
        set sides [concat [lsearch -all -inline -exact -not $inputs $related] $nodes]
        set cases [dict create rise {} fall {}]
        set wanted {}
        foreach state [side_states $sides] {
            if {$when ne {} && ![evaluate $when $state]} continue
            foreach edge {rise fall} {
                lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] from to
                set switches [switches $description $output $state $related $from $to]
                if {$switches eq {}} continue
                if {($switches eq "rise") != (($edge eq "rise") == ($sense eq "positive_unate"))} {
                    fail "$name: arc $arcname is $sense, and with [state_text $state] it is not"
                }
                dict lappend cases $edge $state
                if {$state ni $wanted} {
                    lappend wanted $state
                }
            }
        }
        set listed {}
        foreach state $states {
            if {[lsort [dict keys $state]] ne [lsort $sides]} {
                fail "$name: arc $arcname lists the side state \{$state\}, which does not set exactly $sides"
            }
            lappend listed [dict create {*}[concat {*}[lmap pin $sides {list $pin [dict get $state $pin]}]]]
        }
        if {[lsort $listed] ne [lsort $wanted]} {
            fail "$name: arc $arcname lists the side states \{$listed\}, and its function and when allow \{$wanted\}"
        }
        dict set arc states $wanted
        dict set arc cases $cases
        lappend arcs $arc
    }
    # A state-holding output follows every input through its node
    if {$kind in {logic state}} {
        set pairs [lmap arc $arcs {list [dict get $arc related] [dict get $arc output]}]
        foreach output $outputs {
            set needed [expr {$kind eq "state" ? $inputs : [names [dict get $functions $output]]}]
            foreach input $needed {
                if {[list $input $output] ni $pairs} {
                    fail "$name: no arc from $input to $output"
                }
            }
        }
    }
    return $arcs
}

# PRECHARGED CELLS
# Every code of the pairs with each pair valid (one pin high)
proc char::valid_codes {pairs} {
    set codes [list [dict create]]
    foreach pair $pairs {
        lassign $pair true false
        set next {}
        foreach code $codes {
            lappend next [dict merge $code [list $true 1 $false 0]] [dict merge $code [list $true 0 $false 1]]
        }
        set codes $next
    }
    return $codes
}

# An operand rises with the precharge pin high and every other pair valid;
# the precharge pin rises and falls with every pair valid. Each output that
# moves gets a positive unate arc, whose side states are those that move
# it. No output may move while a pair is at the spacer.
proc char::dynamic_arcs {description} {
    set name [dict get $description name]
    set precharge [dict get $description precharge]
    set pairs [dict get $description pairs]
    foreach output [dict get $description outputs] {
        foreach code [valid_codes $pairs] {
            foreach pair $pairs {
                set spacer [dict merge $code [list $precharge 1 {*}[concat {*}[lmap pin $pair {list $pin 0}]]]]
                if {[evaluate [dict get $description function $output] $spacer]} {
                    fail "$name: $output is high with [state_text $spacer], while the pair $pair is at the spacer"
                }
            }
        }
    }
    set arcs {}
    foreach related [dict get $description inputs] {
        if {$related eq $precharge} {
            set edges {rise fall}
            set states [lmap code [valid_codes $pairs] {dict merge $code [list $precharge 1]}]
        } else {
            set edges rise
            foreach pair $pairs {
                if {$related in $pair} break
            }
            set partner [lsearch -inline -exact -not $pair $related]
            set others [lsearch -all -inline -exact -not $pairs $pair]
            set states [lmap code [valid_codes $others] {dict merge $code [list $partner 0 $precharge 1]}]
        }
        foreach output [dict get $description outputs] {
            set cases [dict create rise {} fall {}]
            set wanted {}
            foreach state $states {
                set state [dict remove $state $related]
                foreach edge $edges {
                    lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] from to
                    set switches [switches $description $output $state $related $from $to]
                    if {$switches eq {}} continue
                    if {$switches ne $edge} {
                        fail "$name: $output moves against $related with [state_text $state], so the cell is not monotonic"
                    }
                    dict lappend cases $edge $state
                    if {$state ni $wanted} {
                        lappend wanted $state
                    }
                }
            }
            if {![llength $wanted]} continue
            lappend arcs [dict create name ${related}_$output related $related output $output \
                sense positive_unate when {} states $wanted cases $cases]
        }
    }
    return $arcs
}

# How the output moves when the related pin goes from one level to the other
# with the side state held: rise, fall or nothing. In a state-holding cell
# the state must be one that the starting inputs keep.
proc char::switches {description output state related from to} {
    set function [dict get $description function $output]
    set next [dict get $description next]
    set before [dict merge $state [list $related $from]]
    set after [dict merge $state [list $related $to]]
    dict for {node rule} $next {
        if {[evaluate $rule $before] != [dict get $before $node]} {
            return {}
        }
        dict set after $node [evaluate $rule $after]
    }
    set low [evaluate $function $before]
    set high [evaluate $function $after]
    if {$low == $high} {
        return {}
    }
    expr {$high > $low ? "rise" : "fall"}
}

# STATE-HOLDING CELLS
# Input levels that set the internal node to the given value whatever it
# held, with the related pin (if any) at its starting level
proc char::forcing {description node value related from} {
    set rule [dict get $description next $node]
    set inputs [dict get $description inputs]
    foreach vector [side_states $inputs] {
        if {$related ne {} && [dict get $vector $related] != $from} continue
        if {[next_levels $rule $node $vector] eq [list $value $value]} {
            return $vector
        }
    }
    fail "[dict get $description name]: no input levels with $related at $from set $node to $value"
}

# The stable states (inputs and internal node), each with its input levels
# and the levels that set it: the inputs themselves where they force the
# node, else the forcing levels followed by a move to these inputs
proc char::held_states {description} {
    set node [lindex [dict keys [dict get $description next]] 0]
    set rule [dict get $description next $node]
    set states {}
    foreach vector [side_states [dict get $description inputs]] {
        set levels [next_levels $rule $node $vector]
        foreach value {0 1} {
            if {[lindex $levels $value] != $value} continue
            if {$levels eq [list $value $value]} {
                set preset $vector
            } else {
                set preset [forcing $description $node $value {} {}]
            }
            lappend states [dict create state [dict merge $vector [list $node $value]] \
                inputs $vector preset $preset]
        }
    }
    return $states
}

# The next state of a node from the given input levels, with the node
# first at 0 and then at 1
proc char::next_levels {rule node vector} {
    lmap value {0 1} {evaluate $rule [dict merge $vector [list $node $value]]}
}

# Every assignment of 0 and 1 to the pins, in counting order with the first pin highest
proc char::side_states {pins} {
    set states {}
    for {set code 0} {$code < (1 << [llength $pins])} {incr code} {
        set state [dict create]
        set bit [llength $pins]
        foreach pin $pins {
            incr bit -1
            dict set state $pin [expr {($code >> $bit) & 1}]
        }
        lappend states $state
    }
    return $states
}

proc char::state_text {state} {
    if {![dict size $state]} {
        return "no side input"
    }
    join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &
}

# LIBERTY FUNCTIONS
proc char::tokens {function} {
    set text [string trim $function]
    set found {}
    while {$text ne {}} {
        if {[regexp {^\s+(.*)$} $text -> text]} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()])(.*)$} $text -> token text]} {
            lappend found $token
            continue
        }
        fail "cannot read the function \"$function\" at \"$text\""
    }
    return $found
}

proc char::names {function} {
    lsort -unique [lsearch -all -inline -regexp [tokens $function] {^[A-Za-z_]}]
}

# Liberty's ^ binds tighter than & and |, as Tcl's ^ does than && and ||.
proc char::evaluate {function values} {
    set text {}
    foreach token [tokens $function] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} {
                    fail "the function \"$function\" names $token, which has no level"
                }
                set token [dict get $values $token]
            }
            {^[&*]$} { set token && }
            {^[|+]$} { set token || }
        }
        append text " $token"
    }
    if {[catch {expr $text} level]} {
        fail "cannot evaluate the function \"$function\": $level"
    }
    expr {$level ? 1 : 0}
}

# WORST SIDE STATE
# Returns, for each grid point, the index of the state with the longest delay;
# a tie goes to the first state.
proc char::slowest {tables} {
    if {![llength $tables]} {
        fail "no side state to pick from"
    }
    set count [llength [lindex $tables 0]]
    foreach table $tables {
        if {[llength $table] != $count} {
            fail "side states have tables of [llength [lindex $tables 0]] and [llength $table] points"
        }
    }
    set picks {}
    for {set at 0} {$at < $count} {incr at} {
        set best 0
        for {set state 1} {$state < [llength $tables]} {incr state} {
            if {[lindex $tables $state $at] > [lindex $tables $best $at]} {
                set best $state
            }
        }
        lappend picks $best
    }
    return $picks
}

# LISTS
proc char::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Labels of a run's measurement lines: PREFIX1 to PREFIXcount
proc char::labels {prefix count} {
    set labels {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend labels $prefix$k
    }
    return $labels
}

proc char::transpose {rows} {
    set columns {}
    for {set at 0} {$at < [llength [lindex $rows 0]]} {incr at} {
        lappend columns [lmap row $rows {lindex $row $at}]
    }
    return $columns
}

# FILES
proc char::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

proc char::run_folder {corner cell job} {
    variable root
    file join $root build char $corner $cell $job
}

# Jobs of a cell: one per arc, one for leakage, and a hold run where the
# cell holds a state. A precharged cell has one per input instead, because
# one transient measures every output that an edge moves.
proc char::jobs {cell} {
    set description [describe $cell]
    if {[dict get $description kind] eq "dynamic"} {
        return [concat [dict get $description inputs] leakage]
    }
    set jobs [concat [lmap arc [dict get $description arcs] {dict get $arc name}] leakage]
    if {[dict get $description kind] eq "state"} {
        lappend jobs hold
    }
    return $jobs
}

# AREA FROM LEF
proc char::lef_area {path cell} {
    set macros [pin_access::read_lef $path]
    if {![dict exists $macros $cell]} {
        fail "$path has no MACRO $cell"
    }
    format %.6g [expr {[dict get $macros $cell width] * [dict get $macros $cell height]}]
}

# RESULTS
proc char::read_result {path} {
    set text [read_file $path]
    if {[catch {dict size $text}]} {
        fail "$path is not a result file"
    }
    if {![dict exists $text complete] || [dict get $text complete] ne "yes"} {
        fail "$path is incomplete"
    }
    return $text
}

proc char::write_result {path result} {
    set text {}
    dict for {key value} $result {
        append text [list $key $value] \n
    }
    append text "complete yes\n"
    write_file $path $text
}
