package require Tcl 8.6

namespace eval liberty {
    variable tables {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
}

proc liberty::fail {message} {
    return -code error -errorcode {LIBERTY FAIL} "liberty: $message"
}

# TOKENS
# A quoted string, a word (names and numbers), or one punctuation mark.
# Anything else is returned alone and refused by the parser.
proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    regexp -all -inline {"[^"\n]*"|[A-Za-z0-9_.+\-!&|*^']+|[(){}:;,]|\S} $text
}

# A quoted string or a word, which may stand in a value
proc liberty::value_token {token} {
    regexp {^"[^"\n]*"$|^[A-Za-z0-9_.+\-!&|*^']+$} $token
}

# PARSER
# A statement is {attribute NAME VALUE}, {complex NAME ARGS} or
# {group NAME ARGS BODY}, with quotes taken off every value.
proc liberty::parse {text where} {
    set tokens [tokens $text]
    set at 0
    set body [statements $tokens at $where]
    if {$at < [llength $tokens]} {
        fail "$where: unexpected \"[lindex $tokens $at]\" after the last group"
    }
    return $body
}

proc liberty::word {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc liberty::expect {tokens at wanted where} {
    set token [lindex $tokens $at]
    if {$token ne $wanted} {
        set near [join [lrange $tokens [expr {max(0, $at - 4)}] $at]]
        fail "$where: expected \"$wanted\" but found \"$token\" near: $near"
    }
}

proc liberty::name {token where} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
        fail "$where: \"$token\" is not a name"
    }
    return $token
}

proc liberty::statements {tokens atName where} {
    upvar 1 $atName at
    set body {}
    while {$at < [llength $tokens] && [lindex $tokens $at] ne "\}"} {
        set name [name [lindex $tokens $at] $where]
        incr at
        switch -- [lindex $tokens $at] {
            : {
                incr at
                set value {}
                while {$at < [llength $tokens] && [lindex $tokens $at] ne ";"} {
                    if {![value_token [lindex $tokens $at]]} {
                        expect $tokens $at ";" $where
                    }
                    lappend value [word [lindex $tokens $at]]
                    incr at
                }
                expect $tokens $at ";" $where
                incr at
                if {![llength $value]} {
                    fail "$where: $name has no value"
                }
                lappend body [list attribute $name [join $value]]
            }
            ( {
                incr at
                set arguments {}
                while {$at < [llength $tokens] && [lindex $tokens $at] ne ")"} {
                    set token [lindex $tokens $at]
                    if {$token ne ","} {
                        if {![value_token $token]} {
                            expect $tokens $at ")" $where
                        }
                        lappend arguments [word $token]
                    }
                    incr at
                }
                expect $tokens $at ")" $where
                incr at
                if {[lindex $tokens $at] eq "\{"} {
                    incr at
                    set inner [statements $tokens at "$where, $name ([join $arguments {, }])"]
                    expect $tokens $at "\}" $where
                    incr at
                    lappend body [list group $name $arguments $inner]
                } else {
                    expect $tokens $at ";" $where
                    incr at
                    lappend body [list complex $name $arguments]
                }
            }
            default {
                fail "$where: expected \":\" or \"(\" after $name but found \"[lindex $tokens $at]\""
            }
        }
    }
    return $body
}

# LIBRARY
proc liberty::read {path} {
    if {![file readable $path]} {
        fail "cannot read $path: no such file"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set top [parse $text [file tail $path]]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "group" || [lindex $top 0 1] ne "library"} {
        fail "[file tail $path] does not hold one library group"
    }
    lassign [lindex $top 0] - - arguments body
    set library [dict create name [lindex $arguments 0] attributes [attributes $body [file tail $path]] templates {} cells {}]
    foreach statement $body {
        lassign $statement kind name arguments inner
        if {$kind eq "group" && $name in {lu_table_template power_lut_template}} {
            dict set library templates [lindex $arguments 0] [indices $inner]
        }
    }
    foreach statement $body {
        lassign $statement kind name arguments inner
        if {$kind eq "group" && $name eq "cell"} {
            set cell [lindex $arguments 0]
            dict set library cells $cell [cell $inner [dict get $library templates] "[file tail $path], cell $cell"]
        }
    }
    return $library
}

proc liberty::attributes {body {where {}}} {
    set found [dict create]
    foreach statement $body {
        if {[lindex $statement 0] eq "attribute"} {
            if {[dict exists $found [lindex $statement 1]]} {
                fail "$where: [lindex $statement 1] is given twice in one group"
            }
            dict set found [lindex $statement 1] [lindex $statement 2]
        }
    }
    return $found
}

proc liberty::indices {body} {
    set found [dict create]
    foreach statement $body {
        lassign $statement kind name arguments
        if {$kind eq "complex" && $name in {index_1 index_2}} {
            dict set found $name [numbers [join $arguments ,] $name]
        }
    }
    return $found
}

proc liberty::numbers {text what} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            fail "$what holds \"$item\", which is not a number"
        }
        lappend values $item
    }
    return $values
}

# A cell's attributes, with its pins, its leakage states (leakages) and its
# statetable. Each pin holds its timing and internal_power groups (timings,
# powers), each with its tables.
proc liberty::cell {body templates where} {
    set cell [attributes $body $where]
    dict set cell pins {}
    dict set cell leakages {}
    foreach statement $body {
        lassign $statement kind name arguments inner
        if {$kind ne "group"} continue
        switch -- $name {
            leakage_power {
                set leakage [attributes $inner]
                if {![dict exists $leakage value]} {
                    fail "$where: a leakage_power group has no value"
                }
                dict lappend cell leakages $leakage
            }
            statetable {
                set table [attributes $inner]
                if {[llength $arguments] != 2 || ![dict exists $table table]} {
                    fail "$where: a statetable needs its inputs, its node and a table"
                }
                dict set cell statetable [dict create inputs [lindex $arguments 0] \
                    node [lindex $arguments 1] rows [lmap row [split [dict get $table table] ,] {string trim $row}]]
            }
            pin {
                if {[llength $arguments] != 1} {
                    fail "$where: a pin group names [llength $arguments] pins, and one is read"
                }
                set pin [lindex $arguments 0]
                set attributes [attributes $inner "$where, pin $pin"]
                foreach {key group} {timings timing powers internal_power} {
                    dict set attributes $key [related_groups $inner $group $templates "$where, pin $pin"]
                }
                dict set cell pins $pin $attributes
            }
        }
    }
    return $cell
}

# The groups of one kind in a pin, each with its related_pin and tables
proc liberty::related_groups {body kind templates where} {
    set found {}
    foreach group $body {
        lassign $group type name - tables
        if {$type ne "group" || $name ne $kind} continue
        set entry [attributes $tables]
        if {![dict exists $entry related_pin]} {
            fail "$where: a $kind group has no related_pin"
        }
        dict set entry tables {}
        foreach table $tables {
            lassign $table type name arguments values
            if {$type eq "group"} {
                dict set entry tables $name [table $values [lindex $arguments 0] $templates \
                    "$where, $name from [dict get $entry related_pin]"]
            }
        }
        lappend found $entry
    }
    return $found
}

# A table takes its indices from its template unless it gives its own
proc liberty::table {body template templates where} {
    set indices [dict create]
    if {[dict exists $templates $template]} {
        set indices [dict get $templates $template]
    }
    set indices [dict merge $indices [indices $body]]
    set values {}
    set rows 0
    foreach statement $body {
        lassign $statement kind name arguments
        if {$kind eq "complex" && $name eq "values"} {
            foreach row $arguments {
                lappend values {*}[numbers $row "$where values"]
                incr rows
            }
        }
    }
    # A one-dimensional or scalar table counts one column or row
    foreach key {index_1 index_2} {
        if {![dict exists $indices $key]} {
            dict set indices $key {}
        }
        set size($key) [expr {max(1, [llength [dict get $indices $key]])}]
    }
    if {[llength $values] != $size(index_1) * $size(index_2) || $rows != $size(index_1) && $rows != 1} {
        fail "$where holds [llength $values] values in $rows rows for a $size(index_1) x $size(index_2) grid"
    }
    dict create index_1 [dict get $indices index_1] index_2 [dict get $indices index_2] values $values
}

# The output edges that a timing group times: a combinational_rise arc
# only raises its output
proc liberty::edges {timing} {
    if {[dict exists $timing timing_type] && [dict get $timing timing_type] eq "combinational_rise"} {
        return rise
    }
    return {rise fall}
}

# LOOKUP
# The entry at a grid point; a point between grid values is refused.
proc liberty::entry {table slew load} {
    set row [position [dict get $table index_1] $slew]
    set column [position [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        fail "slew $slew and load $load are not a grid point of ([dict get $table index_1]) x ([dict get $table index_2])"
    }
    lindex [dict get $table values] [expr {$row * [llength [dict get $table index_2]] + $column}]
}

proc liberty::position {axis value} {
    set at 0
    foreach item $axis {
        if {abs($item - $value) <= 1e-9 * max(abs($item), 1e-12)} {
            return $at
        }
        incr at
    }
    return -1
}

proc liberty::cell_named {library name} {
    if {![dict exists $library cells $name]} {
        fail "[dict get $library name] has no cell $name"
    }
    dict get $library cells $name
}
