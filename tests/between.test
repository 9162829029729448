package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char between.tcl]
set scratch [makeDirectory between_scratch]

# A 2 x 2 grid, slew by slew: 1 and 2 at the first slew, 3 and 4 at the second
proc square {} {
    dict create slews {0 1} loads {0 1} cell_rise {1 2 3 4}
}

# Two middles of a 3 x 2 grid whose table reads 0.1 ns at both
proc pair {first second} {
    list [dict create slews {0.1 0.2 0.3} loads {0.01 0.02} cell_rise {0.1 0.1 0.1 0.1 0.1 0.1}] \
        [dict create slews {0.15 0.25} loads 0.015 cell_rise [list $first $second]]
}

# MIDDLES
test between-1.1 {the middles of the first load intervals} -body {
    char::middles {0.001 0.0234 0.039}
} -result {0.0122 0.0312}

test between-1.2 {an index that does not rise fails} -body {
    char::middles {0.001 0.039 0.0234}
} -returnCodes error -match glob -result {*does not rise}

test between-1.3 {an index of one point fails} -body {
    char::middles 0.001
} -returnCodes error -match glob -result {*1 points has no interval}

# LOOKUP
# A quarter of the way along the slews and three quarters along the loads:
# 0.75 * (0.25 * 1 + 0.75 * 2) + 0.25 * (0.25 * 3 + 0.75 * 4)
test between-2.1 {a table is read linearly in slew and in load} -body {
    set table [square]
    dict with table {}
    char::lookup $slews $loads $cell_rise 0.25 0.75
} -result 2.25

test between-2.2 {slew and load swapped read another value} -body {
    set table [square]
    dict with table {}
    char::lookup $slews $loads $cell_rise 0.75 0.25
} -result 2.75

test between-2.3 {on a grid point the table's own value is read} -body {
    char::lookup {0.1 0.2 0.4} {1 2} {1 2 3 4 5 6} 0.2 2
} -result 4.0

test between-2.4 {a point just past the index fails} -body {
    set table [square]
    dict with table {}
    char::lookup $slews $loads $cell_rise 1.0001 0.5
} -returnCodes error -match glob -result {*1.0001 lies outside the index 0 1}

test between-2.5 {a table one value short fails} -body {
    char::lookup {0 1} {0 1} {1 2 3} 0.5 0.5
} -returnCodes error -match glob -result {*3 values on a 2 x 2 grid}

# COMPARISON
test between-3.1 {the worst middle is picked, the larger error second} -body {
    lassign [pair 0.097 0.094] grid middle
    dict get [char::between_figures $grid $middle] cell_rise slew
} -result 0.25

test between-3.2 {the worst middle is picked, the larger error first} -body {
    lassign [pair 0.094 0.097] grid middle
    dict get [char::between_figures $grid $middle] cell_rise slew
} -result 0.15

# 0.1 ns against 0.1052 ns is 4.9 % low, against 0.1054 ns 5.1 % low.
test between-3.3 {an error just under 5 % is no miss, one just past it is} -body {
    lassign [pair 0.1052 0.1054] grid middle
    dict get [char::between_figures $grid $middle] cell_rise misses
} -result 1

# Under 40 ps the bar is 2 ps: 0.1 ns against 0.0981 and 0.0979 ns
test between-3.4 {under 40 ps, 2 ps is allowed} -body {
    lassign [pair 0.0981 0.0979] grid middle
    dict set grid cell_rise {0.0100 0.0100 0.0100 0.0100 0.0100 0.0100}
    dict set middle cell_rise {0.0119 0.01201}
    dict get [char::between_figures $grid $middle] cell_rise misses
} -result 1

test between-3.5 {a table in one result and not the other fails} -body {
    lassign [pair 0.1 0.1] grid middle
    dict set middle cell_fall {0.1 0.1}
    char::between_figures $grid $middle
} -returnCodes error -match glob -result {*cell_fall is in one result and not in the other}

test between-3.6 {a result without its index fails} -body {
    lassign [pair 0.1 0.1] grid middle
    char::between_figures $grid [dict remove $middle loads]
} -returnCodes error -match glob -result {*a result without loads}

test between-3.7 {a middle result with a value short fails} -body {
    lassign [pair 0.1 0.1] grid middle
    dict set middle cell_rise 0.1
    char::between_figures $grid $middle
} -returnCodes error -match glob -result {*holds 1 values for 2 middles}

test between-3.8 {a result with no delay or slew table fails} -body {
    char::between_figures {slews {0 1} loads {0 1}} {slews 0.5 loads 0.5}
} -returnCodes error -match glob -result {*no delay or slew table*}

# REPORT
test between-4.1 {a missing comparison fails the report} -body {
    char::between_report [file join $scratch report.txt] [list [file join $scratch none]]
} -returnCodes error -match glob -result {*between.tcl: no such file}

test between-4.2 {the report puts the worst table first and counts the misses} -body {
    foreach {name first second} {small 0.0999 0.1 large 0.1054 0.1} {
        lassign [pair $first $second] grid middle
        char::write_result [file join $scratch $name between.tcl] [dict create cell INV_X1 \
            corner typ_1p20V_25C arc $name figures [char::between_figures $grid $middle]]
    }
    set out [char::between_report [file join $scratch report.txt] \
        [list [file join $scratch small] [file join $scratch large]]]
    lrange [split [char::read_file $out] \n] 1 3
} -match glob -result {{# 1 middles past the bar*} {typ_1p20V_25C/INV_X1/large*cell_rise*-5.1 %*} {typ_1p20V_25C/INV_X1/small*cell_rise*}}

test between-4.3 {the worst table comes first from either order} -body {
    set out [char::between_report [file join $scratch report2.txt] \
        [list [file join $scratch large] [file join $scratch small]]]
    lindex [split [char::read_file $out] \n] 2
} -match glob -result {typ_1p20V_25C/INV_X1/large*}

cleanupTests
