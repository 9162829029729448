package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] char liberty.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char datasheet.tcl]

namespace eval block {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable liberty [file join $root lib stageslice_typ_1p20V_25C.lib]
    variable keywords {module endmodule input output inout wire reg assign always initial supply0 supply1}
    variable name {[A-Za-z_][A-Za-z0-9_]*}
}

proc block::refuse {message} {
    return -code error -errorcode {BLOCK NETLIST} "netlist: $message"
}

# LIBERTY FUNCTIONS
# A function as a Tcl expression, from the characteriser's tokens, with
# each pin replaced by its text in names. A function that Tcl cannot read
# fails here, with every pin at 0, rather than while settling.
proc block::function_expression {function names} {
    if {[catch {char::tokens $function} tokens]} {
        refuse [regsub {^char: } $tokens {}]
    }
    set text {}
    set trial {}
    foreach token $tokens {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $names $token]} {
                    refuse "the function \"$function\" names $token, which is no input"
                }
                append text " [dict get $names $token]"
                append trial " 0"
                continue
            }
            {^[&*]$} { set token && }
            {^[|+]$} { set token || }
        }
        append text " $token"
        append trial " $token"
    }
    if {![llength $tokens] || [catch {expr $trial}]} {
        refuse "cannot read the function \"$function\""
    }
    return "(($text) ? 1 : 0)"
}

proc block::function_level {function levels} {
    set names [dict map {pin level} $levels {
        if {$level ni {0 1}} {
            refuse "$pin is \"$level\", not a bit"
        }
        set level
    }]
    expr [function_expression $function $names]
}

# CELLS
# A cell's inputs, and each output with its function. A cell with a
# statetable also gives its node and its next state (L, H or N) for every
# input code, the first input highest.
proc block::cell_model {library cell} {
    if {[catch {liberty::cell_named $library $cell} attributes]} {
        refuse "unknown cell $cell"
    }
    set inputs [char::pins_of $attributes input]
    set model [dict create inputs $inputs outputs {}]
    if {[dict exists $attributes statetable]} {
        set table [dict get $attributes statetable]
        foreach pin [dict get $table inputs] {
            if {$pin ni $inputs} {
                refuse "$cell has a statetable on $pin, which is no input"
            }
        }
        if {[catch {
            lmap vector [char::side_states [dict get $table inputs]] {
                char::statetable_next $table $vector $cell
            }
        } next]} {
            refuse $next
        }
        dict set model state [dict create inputs [dict get $table inputs] node [dict get $table node] next $next]
    }
    foreach output [char::pins_of $attributes output] {
        set pin [dict get $attributes pins $output]
        if {[dict exists $model state] && [dict exists $pin state_function]} {
            set function [dict get $pin state_function]
        } elseif {[dict exists $pin function]} {
            set function [dict get $pin function]
        } else {
            refuse "$cell gives its output $output no function"
        }
        dict set model outputs $output $function
    }
    return $model
}

# READING
proc block::library {} {
    variable liberty
    variable library
    if {![info exists library]} {
        set library [liberty::read $liberty]
    }
    return $library
}

# The statements of the text, each as its first line and its text with
# comments taken off and spaces made single
proc block::statements {text where} {
    set clean [join [lmap line [split $text \n] {regsub {//.*$} $line {}}] \n]
    set pieces [split $clean ";"]
    set statements {}
    set line 1
    foreach piece $pieces {
        set lead [expr {[string length $piece] - [string length [string trimleft $piece]]}]
        set first [expr {$line + [regexp -all {\n} [string range $piece 0 $lead-1]]}]
        lappend statements $first [regsub -all {\s+} [string trim $piece] { }]
        incr line [regexp -all {\n} $piece]
    }
    lassign [lrange $statements end-1 end] last ending
    if {$ending ne "endmodule"} {
        refuse "$where:$last: expected endmodule but found \"$ending\""
    }
    lrange $statements 0 end-2
}

# A net reference {NAME} or {NAME INDEX}
proc block::reference {text} {
    variable name
    if {[regexp [format {^(%s)(?: ?\[ ?([0-9]+) ?\])?$} $name] $text -> net index]} {
        return [expr {$index eq {} ? [list $net] : [list $net $index]}]
    }
    return {}
}

proc block::parse {text where} {
    variable keywords
    variable name
    set module {}
    set ports {}
    set declarations {}
    set instances {}
    set named [dict create]
    foreach {line statement} [statements $text $where] {
        set at "$where:$line"
        if {$module eq {}} {
            if {![regexp "^module ($name) ?\\((.*)\\)\$" $statement -> module list]} {
                refuse "$at: expected a module header but found \"$statement\""
            }
            if {[string trim $list] eq {}} continue
            foreach port [split $list ,] {
                set port [string trim $port]
                if {![regexp "^$name\$" $port]} {
                    refuse "$at: \"$port\" is not a port name"
                }
                lappend ports $port
            }
            continue
        }

        # Declarations
        if {[regexp {^(input|output|inout|wire)\M ?(.*)$} $statement -> kind rest]} {
            set msb {}
            set lsb {}
            regexp {^\[ ?([0-9]+) ?: ?([0-9]+) ?\] ?(.*)$} $rest -> msb lsb rest
            if {$msb ne {} && $msb < $lsb} {
                refuse "$at: the range \[$msb:$lsb\] runs upward"
            }
            if {[string trim $rest] eq {}} {
                refuse "$at: \"$statement\" declares nothing"
            }
            foreach net [split $rest ,] {
                set net [string trim $net]
                if {![regexp "^$name\$" $net] || $net in $keywords} {
                    refuse "$at: cannot read \"$statement\""
                }
                if {[dict exists $declarations $net]} {
                    refuse "$at: $net is declared twice"
                }
                dict set declarations $net [dict create kind $kind msb $msb lsb $lsb line $line]
            }
            continue
        }

        # Instances
        if {[regexp "^($name) ($name) ?\\((.*)\\)\$" $statement -> cell instance list] && $cell ni $keywords} {
            if {[dict exists $named $instance]} {
                refuse "$at: $instance is named twice"
            }
            dict set named $instance $line
            set connections {}
            if {[string trim $list] ne {}} {
                foreach connection [split $list ,] {
                    if {![regexp "^ ?\\.($name) ?\\((.*)\\) ?\$" $connection -> pin net]
                            || [set net [reference [string trim $net]]] eq {}} {
                        refuse "$at: cannot read the connection \"[string trim $connection]\" of $instance"
                    }
                    if {[dict exists $connections $pin]} {
                        refuse "$at: $instance connects $pin twice"
                    }
                    dict set connections $pin $net
                }
            }
            lappend instances [dict create name $instance cell $cell connections $connections line $line]
            continue
        }
        refuse "$at: cannot read \"$statement\""
    }
    if {$module eq {}} {
        refuse "$where: no module header"
    }
    dict create module $module ports $ports declarations $declarations instances $instances
}

# NETS
# Every bit of every declared net gets a number; a bus bit is NAME[INDEX].
proc block::bits {declarations} {
    set bits [dict create]
    dict for {net declaration} $declarations {
        dict with declaration {}
        if {$msb eq {}} {
            dict set bits $net [dict size $bits]
        } else {
            for {set index $lsb} {$index <= $msb} {incr index} {
                dict set bits "$net\[$index\]" [dict size $bits]
            }
        }
    }
    return $bits
}

proc block::bit_of {declarations bits reference at} {
    lassign $reference net index
    if {![dict exists $declarations $net]} {
        refuse "$at: $net is not declared"
    }
    set declaration [dict get $declarations $net]
    if {[dict get $declaration msb] eq {}} {
        if {$index ne {}} {
            refuse "$at: $net is not a bus"
        }
        return [dict get $bits $net]
    }
    if {$index eq {}} {
        refuse "$at: $net is a bus and needs an index"
    }
    if {![dict exists $bits "$net\[$index\]"]} {
        refuse "$at: $net\[$index\] is outside \[[dict get $declaration msb]:[dict get $declaration lsb]\]"
    }
    dict get $bits "$net\[$index\]"
}

# The netlist of a structural Verilog file, ready to settle, with every net
# and C-element node at 0
proc block::read_netlist {path {library {}}} {
    if {$library eq {}} {
        set library [library]
    }
    if {![file readable $path]} {
        refuse "cannot read $path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set where [file tail $path]
    set parsed [parse $text $where]
    set declarations [dict get $parsed declarations]
    set bits [bits $declarations]
    set names [dict create]
    dict for {bit number} $bits {
        dict set names $number $bit
    }

    # Ports
    set inputs {}
    set outputs {}
    foreach port [dict get $parsed ports] {
        if {![dict exists $declarations $port] || [dict get $declarations $port kind] eq "wire"} {
            refuse "$where: the port $port has no direction"
        }
    }
    set drivers [dict create]
    set readers [dict create]
    dict for {net declaration} $declarations {
        set kind [dict get $declaration kind]
        if {$kind eq "wire"} continue
        if {$net ni [dict get $parsed ports]} {
            refuse "$where:[dict get $declaration line]: $net is declared $kind but is not a port"
        }

        # The routed netlist's supplies are inout ports that no logic pin reads
        if {$kind eq "inout"} continue
        set msb [dict get $declaration msb]
        if {$msb eq {}} {
            set numbers [list [dict get $bits $net]]
        } else {
            set numbers {}
            for {set index [dict get $declaration lsb]} {$index <= $msb} {incr index} {
                lappend numbers [dict get $bits "$net\[$index\]"]
            }
        }
        set port [dict create name $net bits $numbers]
        if {$kind eq "input"} {
            lappend inputs $port
            foreach number $numbers {
                dict set drivers $number "the input $net"
            }
        } else {
            lappend outputs $port
            foreach number $numbers {
                dict lappend readers $number "the output $net"
            }
        }
    }

    # Instances
    set models [dict create]
    set instances {}
    foreach instance [dict get $parsed instances] {
        dict with instance {}
        set at "$where:$line"
        if {![dict exists $models $cell]} {
            if {[catch {cell_model $library $cell} model]} {
                refuse "$at: $name: [regsub {^netlist: } $model {}]"
            }
            dict set models $cell $model
        }
        set model [dict get $models $cell]
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $model inputs] && ![dict exists $model outputs $pin]} {
                refuse "$at: $name: $cell has no pin $pin"
            }
        }
        set levels [dict create]
        foreach pin [dict get $model inputs] {
            if {![dict exists $connections $pin]} {
                refuse "$at: $name leaves the input $pin of $cell open"
            }
            set number [bit_of $declarations $bits [dict get $connections $pin] $at]
            dict lappend readers $number "$name pin $pin"
            dict set levels $pin "\$level($number)"
        }
        set entry [dict create name $name cell $cell outputs {}]
        if {[dict exists $model state]} {
            set state [dict get $model state]
            dict set levels [dict get $state node] {$node}
            set code 0
            foreach pin [dict get $state inputs] {
                set code "(($code << 1) | [dict get $levels $pin])"
            }
            dict set entry code $code
            dict set entry next [dict get $state next]
        }
        dict for {pin function} [dict get $model outputs] {
            if {![dict exists $connections $pin]} continue
            set number [bit_of $declarations $bits [dict get $connections $pin] $at]
            if {[dict exists $drivers $number]} {
                refuse "$at: [dict get $names $number] has two drivers, [dict get $drivers $number] and $name pin $pin"
            }
            dict set drivers $number "$name pin $pin"
            if {[catch {function_expression $function $levels} expression]} {
                refuse "$at: $name: $cell: [regsub {^netlist: } $expression {}]"
            }
            dict lappend entry outputs $number $expression
        }
        lappend instances $entry
    }

    # Undriven nets
    dict for {number list} $readers {
        if {![dict exists $drivers $number]} {
            refuse "$where: [dict get $names $number] is read by [lindex $list 0] but has no driver"
        }
    }

    dict create module [dict get $parsed module] names $names inputs $inputs outputs $outputs \
        instances $instances levels [lrepeat [dict size $bits] 0] nodes [lrepeat [llength $instances] 0]
}

# SETTLING
# Sets the inputs and evaluates every instance from the levels of the pass
# before, until a pass changes nothing; C-element nodes are kept in the
# netlist for the next vector. Returns each output port as an integer.
proc block::settle {netlistName values} {
    upvar 1 $netlistName netlist
    set names [lmap port [dict get $netlist inputs] {dict get $port name}]
    foreach name [dict keys $values] {
        if {$name ni $names} {
            refuse "[dict get $netlist module] has no input $name"
        }
    }
    set levels [dict get $netlist levels]
    foreach port [dict get $netlist inputs] {
        set name [dict get $port name]
        if {![dict exists $values $name]} {
            refuse "[dict get $netlist module]: no value for the input $name"
        }
        set value [dict get $values $name]
        set width [llength [dict get $port bits]]
        if {![string is entier -strict $value] || $value < 0 || $value >= (1 << $width)} {
            refuse "[dict get $netlist module]: $name is \"$value\", which does not fit $width bits"
        }
        set shift 0
        foreach number [dict get $port bits] {
            lset levels $number [expr {($value >> $shift) & 1}]
            incr shift
        }
    }

    set nodes [dict get $netlist nodes]
    set instances [dict get $netlist instances]
    set limit [expr {[llength $instances] + 4}]
    set number 0
    foreach value $levels {
        set level($number) $value
        incr number
    }
    for {set pass 1} {$pass <= $limit} {incr pass} {
        set changes {}
        set states {}
        set at 0
        foreach instance $instances {
            if {[dict exists $instance code]} {
                set node [lindex $nodes $at]
                switch -- [lindex [dict get $instance next] [expr [dict get $instance code]]] {
                    L { set node 0 }
                    H { set node 1 }
                }
                if {$node != [lindex $nodes $at]} {
                    lappend states $at $node
                }
            }
            foreach {number expression} [dict get $instance outputs] {
                set value [expr $expression]
                if {$value != $level($number)} {
                    lappend changes $number $value
                }
            }
            incr at
        }
        if {![llength $changes] && ![llength $states]} {
            break
        }
        foreach {number value} $changes {
            set level($number) $value
        }
        foreach {at value} $states {
            lset nodes $at $value
        }
    }
    if {$pass > $limit} {
        refuse "[dict get $netlist module] does not settle in $limit passes"
    }

    dict set netlist levels [lmap number [lsort -integer [array names level]] {set level($number)}]
    dict set netlist nodes $nodes
    set result [dict create]
    foreach port [dict get $netlist outputs] {
        set value 0
        set shift 0
        foreach number [dict get $port bits] {
            incr value [expr {$level($number) << $shift}]
            incr shift
        }
        dict set result [dict get $port name] $value
    }
    return $result
}
