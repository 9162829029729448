source [file join [file dirname [file normalize [info script]]] library.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

# Datasheets of our cells and the library table, from the committed Liberty
# files of both corners and the kit-cell Liberty of the typical corner

namespace eval char {
    variable sheet_slew 0.0966               ;# ns, the kit's grid point
    variable sheet_load 0.0234               ;# pF
    variable plot_slews {0.0966 0.6408 2.5074} ;# ns
    variable plot_colours {#1f5fa8 #c0392b #2e8b57}
}

# READING
# A library and the name of its corner
proc char::sheet_library {path} {
    if {[catch {liberty::read $path} library]} {
        fail "datasheet: $library"
    }
    if {![dict exists $library attributes default_operating_conditions]} {
        fail "datasheet: [file tail $path] names no default_operating_conditions"
    }
    dict set library corner [dict get $library attributes default_operating_conditions]
    return $library
}

proc char::sheet_cell {library name} {
    if {[catch {liberty::cell_named $library $name} cell]} {
        fail "datasheet: $cell"
    }
    return $cell
}

proc char::sheet_entry {table slew load where} {
    if {[catch {liberty::entry $table $slew $load} value]} {
        fail "datasheet: $where: $value"
    }
    return $value
}

# Pins of one direction, in the order of the Liberty
proc char::pins_of {cell direction} {
    set found {}
    dict for {pin attributes} [dict get $cell pins] {
        if {[dict exists $attributes direction] && [dict get $attributes direction] eq $direction} {
            lappend found $pin
        }
    }
    return $found
}

# Every arc at the point: related and output pin, and the delays and slews
# in ps, with the internal energy in fJ
proc char::arcs_at {cell name slew load} {
    set arcs {}
    foreach output [pins_of $cell output] {
        set pin [dict get $cell pins $output]
        foreach timing [dict get $pin timings] {
            set related [dict get $timing related_pin]
            set when [when_of $timing]
            set edges [liberty::edges $timing]
            set arc [dict create related $related output $output when $when edges $edges]
            foreach table [concat {*}[lmap edge $edges {list cell_$edge ${edge}_transition}]] {
                if {![dict exists $timing tables $table]} {
                    fail "datasheet: $name has no $table from $related to $output"
                }
                dict set arc $table [expr {1000.0 * [sheet_entry [dict get $timing tables $table] $slew $load \
                    "$name $table from $related to $output"]}]
            }
            set energy {}
            foreach power [dict get $pin powers] {
                set other [when_of $power]
                if {[dict get $power related_pin] ne $related || $other ne $when} continue
                foreach table [lmap edge $edges {string cat $edge _power}] {
                    if {![dict exists $power tables $table]} {
                        fail "datasheet: $name has no $table from $related to $output"
                    }
                    dict set energy $table [expr {1000.0 * [sheet_entry [dict get $power tables $table] $slew $load \
                        "$name $table from $related to $output"]}]
                }
            }
            if {![dict size $energy]} {
                fail "datasheet: $name has no internal_power from $related to $output"
            }
            lappend arcs [dict merge $arc $energy]
        }
    }
    return $arcs
}

# The slowest delay of a cell's arcs, as a dict of delay (ps), related,
# output, when and edge; empty without arcs
proc char::slowest_arc {arcs} {
    set best {}
    foreach arc $arcs {
        foreach edge [dict get $arc edges] {
            set delay [dict get $arc cell_$edge]
            if {$best eq {} || $delay > [dict get $best delay]} {
                set best [dict create delay $delay related [dict get $arc related] \
                    output [dict get $arc output] when [dict get $arc when] edge $edge]
            }
        }
    }
    return $best
}

proc char::number_of {cell key name} {
    if {![dict exists $cell $key] || ![string is double -strict [dict get $cell $key]]} {
        fail "datasheet: $name has no number for $key"
    }
    dict get $cell $key
}

# FUNCTION
# One row for each input vector: the levels, then each output's level or
# "holds" where a statetable leaves the node as it was
proc char::truth_rows {cell name} {
    set inputs [pins_of $cell input]
    set outputs [pins_of $cell output]
    set rows {}
    foreach vector [side_states $inputs] {
        set levels $vector
        set held 0
        if {[dict exists $cell statetable]} {
            set table [dict get $cell statetable]
            set next [statetable_next $table $vector $name]
            if {$next eq "N"} {
                set held 1
            } else {
                dict set levels [dict get $table node] [expr {$next eq "H"}]
            }
        }
        set row [lmap pin $inputs {dict get $vector $pin}]
        foreach output $outputs {
            set attributes [dict get $cell pins $output]
            if {[dict exists $attributes state_function]} {
                set function [dict get $attributes state_function]
            } elseif {[dict exists $attributes function]} {
                set function [dict get $attributes function]
            } else {
                fail "datasheet: $name gives $output no function"
            }
            lappend row [expr {$held ? "holds" : [evaluate $function $levels]}]
        }
        lappend rows $row
    }
    return $rows
}

# The next state that a statetable gives for the input levels: L, H or N
proc char::statetable_next {table vector name} {
    set inputs [dict get $table inputs]
    foreach row [dict get $table rows] {
        if {![regexp {^([LH\- ]+):\s*-\s*:\s*([LHN])$} $row -> levels next]} {
            fail "datasheet: $name has a statetable row \"$row\" that cannot be read"
        }
        if {[llength $levels] != [llength $inputs]} {
            fail "datasheet: $name has a statetable row \"$row\" for [llength $inputs] inputs"
        }
        set matches 1
        foreach pin $inputs level $levels {
            if {$level ne "-" && ($level eq "H") != [dict get $vector $pin]} {
                set matches 0
            }
        }
        if {$matches} {
            return $next
        }
    }
    fail "datasheet: $name has no statetable row for [state_text $vector]"
}

# TEXT
proc char::ps {value} { format %.1f $value }
proc char::ratio {mine theirs} { format %.2f [expr {$mine / $theirs}] }

# A timing or power group's when, empty where it has none
proc char::when_of {group} {
    expr {[dict exists $group when] ? [dict get $group when] : {}}
}

# An energy in fJ; a value that rounds to nothing carries no sign
proc char::fj {value} {
    set text [format %.2f $value]
    if {$text eq "-0.00"} {
        return 0.00
    }
    return $text
}

# A simple table of reStructuredText; a first column may not be empty
proc char::simple_table {header rows} {
    set all [linsert $rows 0 $header]
    set widths {}
    for {set column 0} {$column < [llength $header]} {incr column} {
        set width 1
        foreach row $all {
            set width [expr {max($width, [string length [lindex $row $column]])}]
        }
        lappend widths $width
    }
    foreach row $rows {
        if {[llength $row] != [llength $header] || [string trim [lindex $row 0]] eq {}} {
            fail "datasheet: a table row \{$row\} does not fit its header \{$header\}"
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row $all {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
        if {$row eq $header} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return "[join $lines \n]\n"
}

proc char::title {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n\n"
}

proc char::arc_label {arc} {
    set label "[dict get $arc related] to [dict get $arc output]"
    if {[dict get $arc when] ne {}} {
        append label " when [dict get $arc when]"
    }
    return $label
}

# The kit's arc like ours, through the pin map
proc char::like_arc {arc kitarcs pins name kitname} {
    foreach key {related output} {
        if {![dict exists $pins [dict get $arc $key]]} {
            fail "datasheet: no kit pin stands for [dict get $arc $key] of $name"
        }
    }
    set when [rename_pins [dict get $arc when] $pins]
    foreach candidate $kitarcs {
        if {[dict get $candidate related] eq [dict get $pins [dict get $arc related]] &&
                [dict get $candidate output] eq [dict get $pins [dict get $arc output]] &&
                [dict get $candidate when] eq $when} {
            return $candidate
        }
    }
    fail "datasheet: $kitname has no arc from [dict get $pins [dict get $arc related]] to [dict get $pins [dict get $arc output]][expr {$when eq {} ? {} : " when $when"}]"
}

# FUNCTION OF A PRECHARGED CELL
# The outputs for every valid code of the pairs with the precharge pin high;
# with it low, or with any pair at the spacer, every output is low
proc char::precharged_text {cell name description} {
    set precharge [dict get $description precharge]
    set pairs [dict get $description pairs]
    set outputs [pins_of $cell output]
    set rows {}
    foreach code [valid_codes $pairs] {
        set levels [dict merge $code [list $precharge 1]]
        set row [lmap pair $pairs {expr {[dict get $code [lindex $pair 0]] ? "T" : "F"}}]
        foreach output $outputs {
            set attributes [dict get $cell pins $output]
            if {![dict exists $attributes function]} {
                fail "datasheet: $name gives $output no function"
            }
            lappend row [evaluate [dict get $attributes function] $levels]
        }
        lappend rows $row
    }
    set header [concat [lmap pair $pairs {string map {_T {}} [lindex $pair 0]}] $outputs]
    set text "Each operand is a dual-rail pair: T (true rail high), F (false rail high), or the spacer\
with both rails low. Both rails high is never applied. With $precharge high and every pair valid,\
the outputs are:\n\n"
    append text [simple_table $header $rows] \n
    append text "While $precharge is low, or while any pair is at the spacer, every output is low:\
the tree is input-complete, so no rail rises before its last operand.\n\n"
    append text [title Precharge -]
    append text "$precharge low is the precharge phase: the precharge devices pull both nodes high, the\
foot under the tree is off, and every output falls. $precharge must be low at power-up until DONE is\
low. In evaluation ($precharge high) each operand rises at most once, and exactly one rail rises\
once every pair is valid. The rails and DONE then hold their levels, also after the operands return\
to the spacer, until $precharge falls.\n\n"
}

# LEAF BENCH FIGURES
# The leaf bench's words, a cell each: droop follows the droop margin's
# definition and names the word that the table holds, rise follows the table
# and says what the rise of DONE after the rail is of. A figure of one word
# is not the cell's margin, so a cell without them has no datasheet.
namespace eval char {
    variable leaf_words {
        CSA_CARRY_X1 {
            droop {The table gives it for the word FFF followed by FTT with D 1 ns after S and C, and\
its mirror. In the word FTF followed by FTT with S arriving after C and D, the margin is below the\
100 mV allowance at both corners (failing).}
            rise {The rise figure is that of the bench's word; after FTT, the word FFT with S arriving\
last gives less, and DONE still rises after the rail.}
        }
    }
}

# Lines of CELL CORNER FIGURE VALUE, after comment lines that name the run
proc char::bench_figures {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set run {}
    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {}} continue
        if {[regexp {^#\s*(.*)$} $line -> comment]} {
            lappend run $comment
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            fail "datasheet: $path:$number: \"$line\" is not CELL CORNER FIGURE VALUE"
        }
        lassign $line cell corner figure value
        dict set figures $cell $corner $figure $value
    }
    if {![llength $run]} {
        fail "datasheet: $path does not name the run that made its figures"
    }
    dict create run [join $run " "] figures $figures
}

proc char::bench_text {name corners bench} {
    variable leaf_words
    if {![dict exists $bench figures $name]} {
        fail "datasheet: the leaf bench figures hold nothing for $name"
    }
    if {![dict exists $leaf_words $name]} {
        fail "datasheet: char/datasheet.tcl names no leaf bench word for $name"
    }
    set rows {}
    foreach {figure label} {
        hold_margin_mv {hold margin (mV)}
        done_after_rail_rise_ps {DONE after the rail, rise (ps)}
        done_after_rail_fall_ps {DONE after the rail, fall (ps)}
        droop_margin_mv {droop margin (mV)}
        vm_inv_v {inverter switching point (V)}
        vm_nand_v {NAND2 switching point (V)}
    } {
        set row [list $label]
        set found 0
        foreach corner $corners {
            if {[dict exists $bench figures $name $corner $figure]} {
                lappend row [dict get $bench figures $name $corner $figure]
                incr found
            } else {
                lappend row {}
            }
        }
        if {!$found} {
            fail "datasheet: the leaf bench figures give no $figure for $name"
        }
        lappend rows $row
    }
    set text [title "Hold, completion and droop" -]
    append text "From the leaf bench ([dict get $bench run]). The hold margin is the lower switching\
point less the highest level of a fallen node held for 100 us with the operands at the spacer, judged\
at the slow corner only. DONE after the rail is the time from the loaded rail (at\
``max_capacitance``) to DONE through a NAND4_X1 and a NOR4_X1 whose output drives one INV_X1\
input, both at 50 %. The droop margin is the lowest level of the node that must stay high under\
charge sharing, less the higher switching point, with nominal devices, and must keep 100 mV for\
mismatch. [dict get $leaf_words $name droop]\n\n"
    append text [simple_table [concat figure $corners] $rows] \n
    append text "[dict get $leaf_words $name rise]\n\n"
}

proc char::datasheet_text {name libraries kit command {bench {}}} {
    variable sheet_slew
    variable sheet_load
    set cells [lmap library $libraries {sheet_cell $library $name}]
    set corners [lmap library $libraries {dict get $library corner}]
    set cell [lindex $cells 0]
    set area [number_of $cell area $name]
    set arcs [lmap library $libraries one $cells {arcs_at $one $name $sheet_slew $sheet_load}]

    set text ".. Generated by $command; do not edit.\n\n"
    append text [title $name =]
    set functions {}
    foreach output [pins_of $cell output] {
        set attributes [dict get $cell pins $output]
        foreach key {function state_function} {
            if {[dict exists $attributes $key]} {
                lappend functions "$output = [dict get $attributes $key]"
            }
        }
    }
    append text "Function: ``[join $functions {``, ``}]``"
    if {[dict exists $cell statetable]} {
        set table [dict get $cell statetable]
        append text ", where [dict get $table node] is an internal node that a statetable sets; \"holds\" in the table below marks\
the inputs that leave it at its level"
    }
    append text ". Area: [format %.4g $area] um\\ :sup:`2` (the Liberty ``area``).\n\n"

    # Function
    append text [title Function -]
    set inputs [pins_of $cell input]
    set outputs [pins_of $cell output]
    set description [describe $name]
    set dynamic [expr {[dict get $description kind] eq "dynamic"}]
    if {$dynamic} {
        append text [precharged_text $cell $name $description]
    } else {
        append text [simple_table [concat $inputs $outputs] [truth_rows $cell $name]] \n
    }

    # Pins
    append text [title Pins -]
    set rows {}
    foreach pin [concat $inputs $outputs] {
        set row [list $pin [dict get $cell pins $pin direction]]
        foreach one $cells corner $corners {
            set attributes [dict get $one pins $pin]
            if {[dict get $attributes direction] eq "input"} {
                if {![dict exists $attributes capacitance]} {
                    fail "datasheet: $name gives $pin no capacitance at $corner"
                }
                lappend row [format %.3f [expr {1000.0 * [dict get $attributes capacitance]}]]
            } else {
                lappend row {}
            }
        }
        lappend rows $row
    }
    append text [simple_table [concat pin direction [lmap corner $corners {string cat "capacitance (fF), " $corner}]] $rows] \n
    if {$dynamic} {
        set limits {}
        foreach {pin key unit scale} [list [lindex $inputs 0] max_transition ps 1000 [lindex $outputs 0] max_capacitance fF 1000] {
            set attributes [dict get $cell pins $pin]
            if {![dict exists $attributes $key]} {
                fail "datasheet: $name gives $pin no $key"
            }
            lappend limits [format %g [expr {$scale * [dict get $attributes $key]}]] $unit
        }
        append text "Every input has a ``max_transition`` of [lrange $limits 0 1] and every output a\
``max_capacitance`` of [lrange $limits 2 3], where the tables end. The cell is placed only in the\
macro, whose drivers and wiring keep within both.\n\n"
    }

    # Timing and energy
    append text [title "Delay, slew and energy" -]
    if {![llength [lindex $arcs 0]]} {
        append text "$name has no timing arc.\n\n"
    } else {
        append text "At an input slew of [format %g [expr {1000 * $sheet_slew}]] ps and a load of [format %g [expr {1000 * $sheet_load}]] fF,\
from the Liberty tables at that grid point. Delay is from 50 % of the input to 50 % of the output;\
slew is the output's 20 to 80 % time; energy is the internal energy of one output edge (``rise_power``\
and ``fall_power``), which leaves out the load's CV\\ :sup:`2`.\n\n"
        if {$dynamic} {
            append text "One transient measures every output that an edge moves, and the supply's energy in it\
cannot be split among them, so each of those outputs carries the whole energy of the edge, less the\
CV\\ :sup:`2` of every load that the edge charged. The energies of a rail and DONE from one edge are the\
same energy and are not to be added.\n\n"
        }
        set rows {}
        foreach corner $corners corner_arcs $arcs {
            foreach arc $corner_arcs {
                foreach edge [dict get $arc edges] {
                    lappend rows [list [arc_label $arc] "output $edge" $corner [ps [dict get $arc cell_$edge]] \
                        [ps [dict get $arc ${edge}_transition]] [fj [dict get $arc ${edge}_power]]]
                }
            }
        }
        append text [simple_table {arc edge corner {delay (ps)} {slew (ps)} {energy (fJ)}} $rows] \n
    }

    # Leakage
    append text [title Leakage -]
    set rows {}
    foreach one $cells corner $corners {
        set states [lmap state [dict get $one leakages] {dict get $state value}]
        set row [list $corner [format %.1f [number_of $one cell_leakage_power $name]]]
        if {[llength $states]} {
            lappend row "[format %.1f [tcl::mathfunc::min {*}$states]] to [format %.1f [tcl::mathfunc::max {*}$states]]"
        } else {
            lappend row "one state"
        }
        lappend rows $row
    }
    append text [simple_table {corner {mean (pW)} {states (pW)}} $rows] \n

    # Leaf bench
    if {$dynamic} {
        append text [bench_text $name $corners $bench]
    }

    # Beside the kit
    set like [like_of $name]
    if {$dynamic} {
        append text [title "Beside the kit" -]
        append text "The kit has no dynamic or dual-rail cell, so $name has no kit ratio. The macro's note sets a\
whole bit slice beside the kit's static cells.\n\n"
    } elseif {[dict size $like]} {
        set kitname [dict get $like cell]
        set pins [dict get $like pins]
        set kitcell [sheet_cell $kit $kitname]
        set kitarea [number_of $kitcell area $kitname]
        set kitarcs [arcs_at $kitcell $kitname $sheet_slew $sheet_load]
        append text [title "Beside $kitname" -]
        append text "The kit's $kitname, extracted from the kit's layout and characterised by char/ at the same\
points as $name, at [dict get $kit corner]. Ratios are $name over $kitname. The kit cell's area\
is its Liberty ``area``, which is its LEF size.\n\n"
        set rows [list [list area "um\\ :sup:`2`" [format %.4g $area] [format %.4g $kitarea] [ratio $area $kitarea] {}]]
        foreach arc [lindex $arcs 0] {
            set kitarc [like_arc $arc $kitarcs $pins $name $kitname]
            set label [arc_label $arc]
            if {[dict get $kitarc related] ne [dict get $arc related] || [dict get $kitarc output] ne [dict get $arc output]} {
                append label " ([dict get $kitarc related] to [dict get $kitarc output])"
            }
            foreach edge {rise fall} {
                set mine [dict get $arc cell_$edge]
                set theirs [dict get $kitarc cell_$edge]
                lappend rows [list "$label, output $edge" "delay (ps)" [ps $mine] [ps $theirs] \
                    [ratio $mine $theirs] [ratio [expr {$area * $mine}] [expr {$kitarea * $theirs}]]]
            }
        }
        append text [simple_table [list quantity unit $name $kitname ratio "area times delay ratio"] $rows] \n
    }

    # Plot
    append text [title "Delay against load" -]
    if {![llength [lindex $arcs 0]]} {
        append text "$name has no timing arc, so it has no delay plot.\n"
    } else {
        append text ".. image:: $name.svg\n   :alt: delay of $name against load at three input slews\n"
    }
    return $text
}

# PLOT
# Delay against load at three input slews, of our slowest arc and edge at
# the sheet's point, and of the kit's like arc where there is one; empty
# for a cell with no arc
proc char::plot_svg {name typical kit command} {
    variable sheet_slew
    variable sheet_load
    variable plot_slews
    variable plot_colours
    set cell [sheet_cell $typical $name]
    set slowest [slowest_arc [arcs_at $cell $name $sheet_slew $sheet_load]]
    if {![dict size $slowest]} {
        return {}
    }
    dict with slowest {}
    set curves [list [list $name solid [timing_of $cell $name $related $output $when] cell_$edge]]
    set like [like_of $name]
    if {[dict size $like]} {
        set kitname [dict get $like cell]
        set pins [dict get $like pins]
        set kitcell [sheet_cell $kit $kitname]
        lappend curves [list $kitname dashed \
            [timing_of $kitcell $kitname [dict get $pins $related] [dict get $pins $output] \
                [rename_pins $when $pins]] cell_$edge]
    }

    # Points of every curve, in pF and ns
    set lines {}
    set top 0
    foreach curve $curves {
        lassign $curve owner style timing table
        set values [dict get $timing tables $table]
        set slews $plot_slews
        set index [dict get $values index_1]
        if {[lindex $slews end] > [lindex $index end]} {
            set slews [list [lindex $index 0] [lindex $index [expr {[llength $index] / 2}]] [lindex $index end]]
        }
        foreach slew $slews colour $plot_colours {
            set points {}
            foreach load [dict get $values index_2] {
                set delay [sheet_entry $values $slew $load "$owner $table"]
                lappend points $load $delay
                set top [expr {max($top, $delay)}]
            }
            lappend lines [list $owner $style $slew $colour $points]
        }
    }
    set loads [dict get [lindex $curves 0 2] tables [lindex $curves 0 3] index_2]
    set right [lindex $loads end]
    set step [nice_step $top]
    set top [expr {$step * ceil($top / $step)}]

    set width 640
    set height 400
    lassign {70 20 30 60} left margin upper lower
    set plotw [expr {$width - $left - $margin}]
    set ploth [expr {$height - $upper - $lower}]
    set x [list {load} "format %.1f \[expr {$left + $plotw * \$load / $right}\]"]
    set y [list {delay} "format %.1f \[expr {$upper + $ploth * (1 - \$delay / $top)}\]"]

    set svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">\n"
    append svg "<!-- Generated by $command; do not edit. -->\n"
    append svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>\n"
    append svg "<text x=\"$left\" y=\"18\">$name, $related to $output, output $edge, at [dict get $typical corner]</text>\n"
    # Axes and grid
    for {set k 0} {$k * $step <= $top + 1e-12} {incr k} {
        set value [expr {$k * $step}]
        set at [apply $y $value]
        append svg "<line x1=\"$left\" y1=\"$at\" x2=\"[expr {$left + $plotw}]\" y2=\"$at\" stroke=\"#dddddd\"/>\n"
        append svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$at + 4}]\" text-anchor=\"end\">[format %g $value]</text>\n"
    }
    foreach load {0 0.05 0.1 0.15 0.2 0.25 0.3} {
        if {$load > $right + 1e-12} continue
        set at [apply $x $load]
        append svg "<line x1=\"$at\" y1=\"$upper\" x2=\"$at\" y2=\"[expr {$upper + $ploth}]\" stroke=\"#dddddd\"/>\n"
        append svg "<text x=\"$at\" y=\"[expr {$upper + $ploth + 16}]\" text-anchor=\"middle\">[format %g $load]</text>\n"
    }
    append svg "<rect x=\"$left\" y=\"$upper\" width=\"$plotw\" height=\"$ploth\" fill=\"none\" stroke=\"black\"/>\n"
    append svg "<text x=\"[expr {$left + $plotw / 2}]\" y=\"[expr {$height - 22}]\" text-anchor=\"middle\">load (pF)</text>\n"
    append svg "<text x=\"18\" y=\"[expr {$upper + $ploth / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 18 [expr {$upper + $ploth / 2}])\">delay (ns)</text>\n"
    # Curves and legend
    append svg "<rect x=\"[expr {$left + 6}]\" y=\"[expr {$upper + 4}]\" width=\"260\" height=\"[expr {16 * [llength $lines] + 6}]\" fill=\"white\" stroke=\"#dddddd\"/>\n"
    set row 0
    foreach line $lines {
        lassign $line owner style slew colour points
        set coordinates [lmap {load delay} $points {string cat [apply $x $load] , [apply $y $delay]}]
        set dash [expr {$style eq "dashed" ? " stroke-dasharray=\"6 4\"" : ""}]
        append svg "<polyline points=\"[join $coordinates]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"$dash/>\n"
        set ly [expr {$upper + 16 + 16 * $row}]
        set lx [expr {$left + 12}]
        append svg "<line x1=\"$lx\" y1=\"[expr {$ly - 4}]\" x2=\"[expr {$lx + 28}]\" y2=\"[expr {$ly - 4}]\" stroke=\"$colour\" stroke-width=\"1.5\"$dash/>\n"
        append svg "<text x=\"[expr {$lx + 34}]\" y=\"$ly\">$owner, input slew [format %g $slew] ns</text>\n"
        incr row
    }
    append svg "</svg>\n"
}

proc char::timing_of {cell name related output {when {}}} {
    if {![dict exists $cell pins $output]} {
        fail "datasheet: $name has no pin $output"
    }
    foreach timing [dict get $cell pins $output timings] {
        set other [when_of $timing]
        if {[dict get $timing related_pin] eq $related && $other eq $when} {
            return $timing
        }
    }
    fail "datasheet: $name has no arc from $related to $output[expr {$when eq {} ? {} : " when $when"}]"
}

# A step of 1, 2 or 5 times a power of ten that splits the range into at
# most eight parts
proc char::nice_step {top} {
    if {$top <= 0} {
        fail "datasheet: nothing to plot"
    }
    set power [expr {10.0 ** floor(log10($top / 8.0))}]
    foreach factor {1 2 5 10} {
        if {$top / ($factor * $power) <= 8} {
            return [expr {$factor * $power}]
        }
    }
}

# LIBRARY TABLE
proc char::library_text {libraries kit command} {
    variable sheet_slew
    variable sheet_load
    set corners [lmap library $libraries {dict get $library corner}]
    set text ".. Generated by $command; do not edit.\n\n"
    append text [title "The library" =]
    append text "Every cell of the library at an input slew of [format %g [expr {1000 * $sheet_slew}]] ps and a load of\
[format %g [expr {1000 * $sheet_load}]] fF, from the committed Liberty files. The slowest arc is the greatest delay\
over every arc and output edge. The kit's like cell was extracted from the kit's layout and characterised\
by char/ at the same points, at [dict get $kit corner]; each ratio is ours over the kit's, of the area,\
of the slowest delays, and of area times slowest delay.\n\n"
    append text "signoff holds the kit-cell tables to ngspice (its arcs check) and to the kit's own typical\
Liberty within a 10 % median (its reference check)"
    append text ".\n\n"
    set rows {}
    foreach name [dict keys [dict get [lindex $libraries 0] cells]] {
        set cells [lmap library $libraries {sheet_cell $library $name}]
        set area [number_of [lindex $cells 0] area $name]
        set row [list $name [format %.4g $area]]
        set slowest [lmap one $cells {slowest_arc [arcs_at $one $name $sheet_slew $sheet_load]}]
        set first [lindex $slowest 0]
        if {[dict size $first]} {
            lappend row "[dict get $first related] to [dict get $first output], output [dict get $first edge]"
        } else {
            lappend row none
        }
        foreach entry $slowest {
            lappend row [expr {[dict size $entry] ? [ps [dict get $entry delay]] : ""}]
        }
        foreach one $cells {
            lappend row [format %.1f [number_of $one cell_leakage_power $name]]
        }
        set like [like_of $name]
        if {[dict size $like]} {
            set kitname [dict get $like cell]
            set kitcell [sheet_cell $kit $kitname]
            set kitarea [number_of $kitcell area $kitname]
            set delay [dict get $first delay]
            set kitdelay [dict get [slowest_arc [arcs_at $kitcell $kitname $sheet_slew $sheet_load]] delay]
            lappend row $kitname [ratio $area $kitarea] [ratio $delay $kitdelay] \
                [ratio [expr {$area * $delay}] [expr {$kitarea * $kitdelay}]]
        } else {
            lappend row {} {} {} {}
        }
        lappend rows $row
    }
    set header [list cell "area (um\\ :sup:`2`)" "slowest arc"]
    foreach corner $corners { lappend header "delay (ps), $corner" }
    foreach corner $corners { lappend header "leakage (pW), $corner" }
    lappend header "kit cell" "area ratio" "delay ratio" "area times delay ratio"
    append text [simple_table $header $rows]
}

# MAIN
proc char::datasheet_main {arguments} {
    set usage "usage: tclsh char/datasheet.tcl -typical LIB -slow LIB -kit LIB -out DIR \[-bench FIGURES\] CELL ..."
    lassign [options $arguments [dict create] {-typical -slow -kit -out -bench} \
        {-typical -slow -kit -out} $usage] options cells
    if {![llength $cells]} {
        fail "no cell is named; $usage"
    }
    set command "tclsh char/datasheet.tcl [join $arguments]"
    set libraries [lmap key {-typical -slow} {sheet_library [dict get $options $key]}]
    set kit [sheet_library [dict get $options -kit]]
    set out [dict get $options -out]
    set bench [dict create run {} figures {}]
    if {[dict exists $options -bench]} {
        if {![file readable [dict get $options -bench]]} {
            fail "datasheet: cannot read [dict get $options -bench]: no such file"
        }
        set bench [bench_figures [dict get $options -bench]]
    }
    # Everything is made before anything is written
    set files [dict create]
    foreach name $cells {
        dict set files [file join $out datasheets $name.rst] [datasheet_text $name $libraries $kit $command $bench]
        set svg [plot_svg $name [lindex $libraries 0] $kit $command]
        if {$svg ne {}} {
            dict set files [file join $out datasheets $name.svg] $svg
        }
    }
    dict set files [file join $out library.rst] [library_text $libraries $kit $command]
    dict for {path text} $files {
        write_file $path $text
    }
    return [dict keys $files]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::datasheet_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
