# The worst path of an OpenSTA report simulated again in ngspice, on the
# extracted cells of the routed netlist with every net's wire capacitance
# from the SPEF.
# Run from the project's root:
#   tclsh block/path.tcl -corner typ_1p20V_25C

source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]

namespace eval block {
    variable seed 2417          ;# sensitising vectors
    variable tries 400          ;# vectors tried before giving up
    variable edge_ns 0.5        ;# the start port's edge begins here
    variable window_ns 4.0
    variable step_ps 2
    variable path_limit 0.10    ;# ngspice against OpenSTA, either way
}

proc block::path_fail {message} {
    return -code error -errorcode {BLOCK PATH} "path: $message"
}

# STA REPORT
# The first path of a report_checks -fields {capacitance slew input_pins}
# report: its ports, every pin with its edge and arrival, and the arrival
# at the end.
proc block::sta_path {text} {
    if {[regexp -all {(?n)^Startpoint:} $text] != 1} {
        path_fail "the timing report holds [regexp -all {(?n)^Startpoint:} $text] paths, not one"
    }
    if {![regexp {(?n)^Path Type: max\s*$} $text]} {
        path_fail "the timing report is not of a max path"
    }
    if {![regexp {(?n)^\s*(-?[0-9.]+)\s+data arrival time\s*$} $text -> arrival]} {
        path_fail "the timing report has no data arrival time"
    }
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [regexp {^-{20,}\s*$} $line]
        } elseif {[regexp {data arrival time} $line]} {
            break
        } else {
            lappend body $line
        }
    }

    # The clock and external delay lines carry no pin. They are known by
    # their whole description, so that a pin named like clock_gate/A is read.
    set skipped {^(?:clock \S+ \((?:rise|fall) edge\)|clock network delay \(\w+\)|clock source latency|input external delay)$}
    set pins {}
    foreach line $body {
        regexp {^\s*(?:-?[0-9.]+\s+)*(?:[\^v]\s+)?(.*?)\s*$} $line -> description
        if {$description eq {} || [regexp $skipped $description]} continue
        if {![regexp {^\s*(?:\d+\s+)?((?:-?[0-9.]+\s+)+)([\^v])\s+(\S+)\s+\((\S+)\)\s*$} \
                $line -> numbers edge pin kind]} {
            path_fail "cannot read the timing report line \"[string trim $line]\""
        }
        foreach number $numbers {
            if {![string is double -strict $number]} {
                path_fail "the timing report line \"[string trim $line]\" holds \"$number\", which is not a number"
            }
        }
        set time [lindex $numbers end]
        lappend pins [dict create pin $pin kind $kind edge [expr {$edge eq "^" ? "rise" : "fall"}] time $time]
    }
    if {[llength $pins] < 2 || [dict get [lindex $pins 0] kind] ne "in"
            || [dict get [lindex $pins end] kind] ne "out"} {
        path_fail "the timing report's path does not run from an input port to an output port"
    }
    if {abs([dict get [lindex $pins end] time] - $arrival) > 1e-4} {
        path_fail "the path's last pin arrives at [dict get [lindex $pins end] time] ns and the report says $arrival ns"
    }
    return $pins
}

# The output pins of the cells along the path, each with its instance and
# the cell's pin
proc block::stages {pins} {
    set stages {}
    foreach entry [lrange $pins 1 end-1] {
        if {![regexp {^(.+)/([^/]+)$} [dict get $entry pin] -> instance pin]} {
            path_fail "the timing report names the pin [dict get $entry pin] without its instance"
        }
        set model [cell_model [library] [dict get $entry kind]]
        if {$pin in [dict get $model inputs]} continue
        if {![dict exists $model outputs $pin]} {
            path_fail "[dict get $entry kind] has no pin $pin"
        }
        dict set entry instance $instance
        dict set entry port $pin
        lappend stages $entry
    }
    return $stages
}

# A finite number without a sign; string is double would also take NaN
# and Inf
proc block::unsigned {text} {
    regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

# SPEF
# Each net's total capacitance in pF
proc block::spef_caps {text} {
    if {![regexp {(?n)^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$} $text -> scale unit]
            || ![unsigned $scale] || $scale == 0} {
        path_fail "the SPEF has no capacitance unit"
    }
    set scale [expr {$unit eq "PF" ? $scale : $scale * 1e-3}]

    # Name map
    set names [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\*NAME_MAP\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\*[A-Z_]} $line]} {
            break
        } elseif {$inside && [regexp {^\s*$} $line]} {
            if {[dict size $names]} break
        } elseif {$inside} {
            if {![regexp {^\s*(\*\d+)\s+(\S+)\s*$} $line -> key name]} {
                path_fail "cannot read the SPEF name map line \"$line\""
            }
            dict set names $key $name
        }
    }

    # Totals
    set caps [dict create]
    foreach line [regexp -all -inline {(?n)^\*D_NET\M.*$} $text] {
        if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $line -> key total]} {
            path_fail "cannot read the SPEF line \"[string trim $line]\""
        }
        if {[dict exists $names $key]} {
            set net [dict get $names $key]
        } elseif {[regexp {^\*\d+$} $key]} {
            path_fail "the SPEF's name map has no $key"
        } else {
            set net $key
        }
        set net [string map {\\ {}} $net]
        if {![unsigned $total]} {
            path_fail "the SPEF gives $net the capacitance \"$total\""
        }
        dict set caps $net [expr {$total * $scale}]
    }
    if {![dict size $caps]} {
        path_fail "the SPEF has no net"
    }
    return $caps
}

# SENSITISING
# The levels of every net, by name, once the inputs settle
proc block::levels_of {netlistName values} {
    upvar 1 $netlistName netlist
    settle netlist $values
    set levels [dict create]
    foreach number [dict keys [dict get $netlist names]] {
        dict set levels [dict get $netlist names $number] [lindex [dict get $netlist levels] $number]
    }
    return $levels
}

# A seeded input vector under which the start port's edge carries every
# stage of the path with the report's edges. A path through a state-holding
# cell would need that cell's state preset, which this bench does not do.
proc block::sensitise {netlist pins connections} {
    variable seed
    variable tries
    set start [dict get [lindex $pins 0] pin]
    set rising [expr {[dict get [lindex $pins 0] edge] eq "rise"}]
    lassign [port_bit $netlist $start] port index
    foreach entry [lrange $pins 1 end-1] {
        if {[dict get $entry kind] eq "C2_X1"} {
            path_fail "the path runs through the C-element [dict get $entry pin], whose state the bench does not preset"
        }
    }
    set watched {}
    foreach stage [stages $pins] {
        set net [dict get $connections [dict get $stage instance] [dict get $stage port]]
        lappend watched $net [expr {[dict get $stage edge] eq "rise"}]
    }
    lappend watched $start $rising

    expr {srand($seed)}
    for {set try 1} {$try <= $tries} {incr try} {
        set values [dict create]
        foreach input [dict get $netlist inputs] {
            set width [llength [dict get $input bits]]
            dict set values [dict get $input name] [expr {int(rand() * (1 << $width))}]
        }
        set mask [expr {1 << $index}]
        set word [dict get $values $port]
        # The edge settles from the levels before it, not from rest, so
        # that a C-element node on a side input keeps the state it held.
        set copy $netlist
        dict set values $port [expr {$rising ? $word & ~$mask : $word | $mask}]
        set before [levels_of copy $values]
        dict set values $port [expr {$rising ? $word | $mask : $word & ~$mask}]
        set after [levels_of copy $values]
        set carried 1
        foreach {net final} $watched {
            if {[dict get $before $net] == $final || [dict get $after $net] != $final} {
                set carried 0
                break
            }
        }
        if {$carried} {
            dict set values $port [expr {$rising ? $word & ~$mask : $word | $mask}]
            return $values
        }
    }
    path_fail "no vector of $tries carries $start through the path"
}

# An input port bit as its port and index
proc block::port_bit {netlist bit} {
    regexp {^([^\[]+)(?:\[(\d+)\])?$} $bit -> name index
    foreach input [dict get $netlist inputs] {
        if {[dict get $input name] eq $name} {
            return [list $name [expr {$index eq {} ? 0 : $index}]]
        }
    }
    path_fail "$bit is no input port"
}

# DECK
proc block::node {net} {
    string map {[ _ ] _} $net
}

# Every instance's pins and the nets they meet, and every instance's cell,
# from the routed netlist's text
proc block::connections {text} {
    set connections [dict create]
    set cells [dict create]
    foreach instance [dict get [parse $text routed] instances] {
        set pins [dict create]
        dict for {pin reference} [dict get $instance connections] {
            lassign $reference net index
            dict set pins $pin [expr {$index eq {} ? $net : "$net\[$index\]"}]
        }
        dict set connections [dict get $instance name] $pins
        dict set cells [dict get $instance name] [dict get $instance cell]
    }
    list $connections $cells
}

proc block::deck {corner pins values netlist connections cells caps sdc} {
    variable edge_ns
    variable window_ns
    variable step_ps
    set vdd [dict get [char::corner $corner] vdd]
    if {![regexp {(?n)^set_input_transition\s+([0-9.]+)\s} $sdc -> transition]} {
        path_fail "the constraints give no input transition"
    }
    if {![regexp {(?n)^set_load\s+([0-9.]+)\s} $sdc -> load]} {
        path_fail "the constraints give no output load"
    }
    set start [dict get [lindex $pins 0] pin]
    set end [dict get [lindex $pins end] pin]

    set lines [list "* [dict get $netlist module]: $start to $end at $corner" [char::models $corner]]
    set included {}
    dict for {instance cell} $cells {
        set spice [file join $char::root build extracted $cell.spice]
        if {$cell in $included || ![dict size [dict get $connections $instance]]} continue
        lappend included $cell
        lappend lines ".include \"$spice\""
    }
    lappend lines ".temp [dict get [char::corner $corner] temp]" \
        ".option method=gear reltol=1e-3 chgtol=1e-16" \
        "vvdd vdd 0 $vdd" "vvss vss 0 0"

    # Cells
    dict for {instance cell} $cells {
        set pinmap [dict get $connections $instance]
        if {![dict size $pinmap]} continue
        set spice [file join $char::root build extracted $cell.spice]
        set nodes {}
        foreach port [char::subckt_ports $spice $cell] {
            if {$port in {VDD VSS}} {
                lappend nodes [string tolower $port]
            } elseif {[dict exists $pinmap $port]} {
                lappend nodes [node [dict get $pinmap $port]]
            } else {
                path_fail "$instance leaves the pin $port of $cell open"
            }
        }
        lappend lines "x$instance $nodes $cell"
    }

    # Wires and loads
    set nets {}
    foreach port [concat [dict get $netlist inputs] [dict get $netlist outputs]] {
        lappend nets {*}[output_bits $port]
    }
    dict for {instance pinmap} $connections {
        lappend nets {*}[dict values $pinmap]
    }
    foreach net [lsort -unique $nets] {
        if {![dict exists $caps $net]} {
            path_fail "the SPEF has no net $net"
        }
    }
    dict for {net cap} $caps {
        lappend lines "cw_[node $net] [node $net] 0 [format %.6g $cap]p"
    }
    foreach output [dict get $netlist outputs] {
        foreach bit [output_bits $output] {
            lappend lines "cl_[node $bit] [node $bit] 0 ${load}p"
        }
    }

    # The C-elements hold what they held before the edge, so the operating
    # point starts from the settled levels rather than between the rails
    set copy $netlist
    dict for {net level} [levels_of copy $values] {
        lappend lines ".nodeset v([node $net])=[expr {$level * $vdd}]"
    }

    # Inputs: the start port ramps over the constraints' transition, taken
    # from 20 to 80 %, and every other input holds the vector's level
    set ramp [expr {$transition / 0.6}]
    set rising [expr {[dict get [lindex $pins 0] edge] eq "rise"}]
    foreach input [dict get $netlist inputs] {
        set name [dict get $input name]
        set bits [output_bits $input]
        set shift 0
        foreach bit $bits {
            set level [expr {(([dict get $values $name] >> $shift) & 1) * $vdd}]
            if {$bit eq $start} {
                set from [expr {$rising ? 0 : $vdd}]
                set to [expr {$rising ? $vdd : 0}]
                lappend lines "v[node $bit] [node $bit] 0 pwl(0 $from ${edge_ns}n $from [format %.4f [expr {$edge_ns + $ramp}]]n $to)"
            } else {
                lappend lines "v[node $bit] [node $bit] 0 $level"
            }
            incr shift
        }
    }

    # Measurements: each stage's output from the start port's crossing
    set half [expr {$vdd / 2.0}]
    set trig "trig v([node $start]) val=$half [dict get [lindex $pins 0] edge]=1"
    lappend lines .control "set num_threads=1" "tran ${step_ps}p ${window_ns}n"
    set at 0
    foreach stage [concat [stages $pins] [list [lindex $pins end]]] {
        if {[dict get $stage kind] eq "out"} {
            set net [dict get $stage pin]
        } else {
            set net [dict get $connections [dict get $stage instance] [dict get $stage port]]
        }
        lappend lines "meas tran stage$at $trig targ v([node $net]) val=$half [dict get $stage edge]=1"
        incr at
    }
    lappend lines "echo PATH [join [lmap index [iota $at] {format {$&stage%d} $index}]]" quit .endc .end
    join $lines \n
}

proc block::iota {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}

proc block::output_bits {port} {
    set count [llength [dict get $port bits]]
    if {$count == 1} {
        return [list [dict get $port name]]
    }
    lmap index [iota $count] {format {%s[%d]} [dict get $port name] $index}
}

# The stage times that the deck's PATH line prints, in ns
proc block::simulated {log count} {
    set text [char::read_file $log]
    set error [char::log_error $text]
    if {$error ne {}} {
        path_fail "ngspice: $error"
    }
    if {![regexp {(?n)^PATH\s+(.*)$} $text -> numbers] || [llength $numbers] != $count} {
        path_fail "the ngspice log has no line of $count stage times"
    }
    lmap number $numbers {
        if {![unsigned $number] || $number == 0} {
            path_fail "ngspice gives the stage time \"$number\""
        }
        expr {$number * 1e9}
    }
}

# Whether the ngspice delay of the path is within path_limit of OpenSTA's
proc block::path_agrees {sta spice} {
    variable path_limit
    foreach figure [list $sta $spice] {
        if {![string is double -strict $figure]} {
            path_fail "\"$figure\" is no delay"
        }
    }
    expr {$sta > 0 && $spice > 0 && abs(double($spice) / $sta - 1.0) <= $path_limit}
}

# MAIN
proc block::main {argv} {
    lassign [char::options $argv {-report {} -folder {}} \
        {-corner -report -folder} {-corner} "path.tcl -corner CORNER"] options rest
    if {[llength $rest]} {
        path_fail "unexpected words $rest"
    }
    set corner [dict get $options -corner]
    char::corner $corner
    set root $char::root
    set report [dict get $options -report]
    if {$report eq {}} {
        set report [file join $root build block timing_$corner.rpt]
    }
    set folder [dict get $options -folder]
    if {$folder eq {}} {
        set folder [file join $root build block path $corner]
    }
    set verilog [file join $root build block 6_final.v]

    set pins [sta_path [char::read_file $report]]
    set text [char::read_file $verilog]
    set netlist [read_netlist $verilog]
    lassign [connections $text] connections cells
    set values [sensitise $netlist $pins $connections]
    set caps [spef_caps [char::read_file [file join $root build block 6_final.spef]]]
    set sdc [char::read_file [file join $root block divisor_select16.sdc]]
    set log [char::ngspice $folder [deck $corner $pins $values $netlist $connections $cells $caps $sdc]]
    set stages [concat [stages $pins] [list [lindex $pins end]]]
    set times [simulated $log [llength $stages]]

    set lines [list "corner $corner" "start [dict get [lindex $pins 0] pin] [dict get [lindex $pins 0] edge]"]
    lappend lines "vector [dict get [lindex $pins 0] pin] $values"
    foreach stage $stages time $times {
        lappend lines [format "stage %s %s %s %.1f %.1f" [dict get $stage pin] [dict get $stage kind] \
            [dict get $stage edge] [expr {[dict get $stage time] * 1e3}] [expr {$time * 1e3}]]
    }
    set sta [expr {[dict get [lindex $pins end] time] * 1e3}]
    set spice [expr {[lindex $times end] * 1e3}]
    lappend lines [format "path %.1f %.1f %.3f" $sta $spice [expr {$spice / $sta}]]
    set out [file join $root build block path_$corner.txt]
    char::write_file $out [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {block::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
