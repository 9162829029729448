source [file join [file dirname [file normalize [info script]]] char.tcl]

# A timing tool reads a table between its points far more often than on
# them. Each arc is run again at the middle of every interval of the grid,
# and each delay and slew table, read there as the tool reads it, is
# compared with that run.

namespace eval char {
    variable between_tables {cell_rise cell_fall rise_transition fall_transition}
    variable between_bar {0.05 0.002} ;# share of the simulated value, or ns, whichever is larger
}

# MIDDLES
proc char::middles {axis} {
    if {[llength $axis] < 2} {
        fail "an index of [llength $axis] points has no interval"
    }
    set middles {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        if {![string is double -strict $low] || ![string is double -strict $high] || $high <= $low} {
            fail "the index $axis does not rise"
        }
        lappend middles [format %.6g [expr {($low + $high) / 2.0}]]
    }
    return $middles
}

# LOOKUP
# Linear in slew and in load between the four entries around the point,
# as a table_lookup delay model reads a table; values run slew by slew
proc char::lookup {slews loads values slew load} {
    if {[llength $values] != [llength $slews] * [llength $loads]} {
        fail "a table of [llength $values] values on a [llength $slews] x [llength $loads] grid"
    }
    lassign [bracket $slews $slew] i si
    lassign [bracket $loads $load] j sj
    set columns [llength $loads]
    set corner {}
    foreach a [list $i [expr {$i + 1}]] {
        foreach b [list $j [expr {$j + 1}]] {
            lappend corner [lindex $values [expr {$a * $columns + $b}]]
        }
    }
    lassign $corner v00 v01 v10 v11
    expr {(1 - $si) * ((1 - $sj) * $v00 + $sj * $v01) + $si * ((1 - $sj) * $v10 + $sj * $v11)}
}

# The interval that holds a value, and the share of the way along it
proc char::bracket {axis value} {
    set last [expr {[llength $axis] - 2}]
    if {$last < 0 || $value < [lindex $axis 0] || $value > [lindex $axis end]} {
        fail "$value lies outside the index $axis"
    }
    for {set at 0} {$at < $last && $value > [lindex $axis [expr {$at + 1}]]} {incr at} {}
    set low [lindex $axis $at]
    set high [lindex $axis [expr {$at + 1}]]
    list $at [expr {($value - $low) / double($high - $low)}]
}

# COMPARISON
# Every middle of every table of one arc: the table read there against the
# run there, with each table's worst middle and its count past the bar
proc char::between_figures {grid middle} {
    variable between_tables
    variable between_bar
    lassign $between_bar share floor
    foreach key {slews loads} {
        if {![dict exists $grid $key] || ![dict exists $middle $key]} {
            fail "a result without $key"
        }
    }
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set points {}
    foreach slew [dict get $middle slews] {
        foreach load [dict get $middle loads] {
            lappend points $slew $load
        }
    }
    set figures {}
    foreach table $between_tables {
        if {![dict exists $grid $table] && ![dict exists $middle $table]} continue
        if {![dict exists $grid $table] || ![dict exists $middle $table]} {
            fail "$table is in one result and not in the other"
        }
        set simulated [dict get $middle $table]
        if {[llength $simulated] * 2 != [llength $points]} {
            fail "$table holds [llength $simulated] values for [expr {[llength $points] / 2}] middles"
        }
        set worst {}
        set misses 0
        set errors {}
        foreach {slew load} $points value $simulated {
            set read [lookup $slews $loads [dict get $grid $table] $slew $load]
            set error [expr {($read - $value) / $value}]
            lappend errors [format %.4f $error]
            if {abs($read - $value) > max($share * abs($value), $floor)} {
                incr misses
            }
            if {$worst eq {} || abs($error) > abs([dict get $worst error])} {
                set worst [dict create slew $slew load $load read $read simulated $value error $error]
            }
        }
        dict set figures $table [dict merge $worst [dict create misses $misses points [llength $simulated] errors $errors]]
    }
    if {![dict size $figures]} {
        fail "no delay or slew table to compare"
    }
    return $figures
}

# One line for each table, worst first
proc char::between_lines {name figures} {
    set lines {}
    dict for {table figure} $figures {
        dict with figure {}
        lappend lines [list [format %.4f [expr {abs($error)}]] [format "%-24s %-16s %+6.1f %% at %7.1f ps %6.1f fF  table %7.1f ps  ngspice %7.1f ps  %d of %d past the bar" \
            $name $table [expr {100 * $error}] [expr {1000 * $slew}] [expr {1000 * $load}] \
            [expr {1000 * $read}] [expr {1000 * $simulated}] $misses $points]]
    }
    return $lines
}

# MAIN
# Runs one arc at the middles and writes its comparison beside the run;
# with -report, gathers the comparisons of the named folders into one file.
proc char::between_main {arguments} {
    variable root
    set usage "usage: tclsh char/between.tcl -corner C -cell X -arc A -grid RESULT \[-netlist FILE -folder DIR\] | -report FILE DIR..."
    if {[lindex $arguments 0] eq "-report"} {
        set rest [lassign $arguments - out]
        if {$out eq {} || ![llength $rest]} {
            fail $usage
        }
        return [between_report $out $rest]
    }
    lassign [options $arguments [dict create -netlist {} -folder {}] \
        {-corner -cell -arc -grid -netlist -folder} {-corner -cell -arc -grid} $usage] options rest
    if {[llength $rest]} {
        fail "unexpected words: $rest; $usage"
    }
    dict with options {}
    set grid [read_result ${-grid}]
    set description [describe ${-cell}]
    if {${-netlist} eq {}} {
        set -netlist [file join $root build extracted ${-cell}.spice]
    }
    if {${-folder} eq {}} {
        set -folder [file join $root build between ${-corner} ${-cell} ${-arc}]
    }
    file delete [file join ${-folder} between.tcl]
    set middle [characterise_arc $description ${-arc} ${-corner} ${-netlist} ${-folder} \
        [middles [dict get $grid slews]] [middles [dict get $grid loads]]]
    set figures [between_figures $grid $middle]
    write_result [file join ${-folder} between.tcl] [dict create cell ${-cell} corner ${-corner} \
        arc ${-arc} figures $figures]
    file join ${-folder} between.tcl
}

proc char::between_report {out folders} {
    variable between_bar
    set lines {}
    set misses 0
    foreach folder $folders {
        set result [read_result [file join $folder between.tcl]]
        dict with result {}
        foreach line [between_lines $corner/$cell/$arc $figures] {
            lappend lines $line
        }
        dict for {table figure} $figures {
            incr misses [dict get $figure misses]
        }
    }
    set text "# Delay and slew tables read between grid points against ngspice, worst first\n"
    append text "# $misses middles past the bar of [expr {100 * [lindex $between_bar 0]}] % or [expr {1000 * [lindex $between_bar 1]}] ps\n"
    foreach line [lsort -decreasing -real -index 0 $lines] {
        append text [lindex $line 1] \n
    }
    write_file $out $text
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [char::between_main $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
