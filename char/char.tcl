source [file join [file dirname [file normalize [info script]]] library.tcl]
source [file join [file dirname [file normalize [info script]]] dynamic.tcl]

namespace eval char {
    variable start_ns 0.05   ;# input edge begins here, after the operating point
    variable settled 0.02    ;# share of the swing an output may still lack at the run's end
    variable preset_ns 1.0   ;# side pins of a state-holding cell settle before the edge
    variable hold_step_ns 5  ;# each step of the hold run
    variable near 0.005      ;# share of the swing that ends a run: the output this near its rail;
                             # also the most that an output of a dynamic cell may lack as its
                             # precharge pin falls
    variable edge {7 1400 0.02} ;# expected output edge: ps, ps for each pF, ps for each ps of slew
    variable edge_steps 20   ;# steps in the expected output edge
    variable fixed_step {}   ;# ps at every point, for a reference run
    variable fields {tin tout tearly tlate qin qvdd iin0 iin1 ivdd0 ivdd1 ystart yend yfinal tend}
}

# NGSPICE
proc char::models {corner} {
    set path [kit_file libs.tech ngspice models cornerMOSlv.lib]
    return ".lib \"$path\" [dict get [corner $corner] section]"
}

proc char::subckt_ports {netlist cell} {
    set text [read_file $netlist]
    if {![regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)$" $text -> ports]} {
        fail "$netlist has no .subckt $cell"
    }
    string trim $ports
}

proc char::header {description corner netlist} {
    set cell [dict get $description name]
    set ports [subckt_ports $netlist $cell]
    if {[string toupper $ports] ne [string toupper [dict get $description ports]]} {
        fail "$netlist gives $cell the ports $ports, and its description [dict get $description ports]"
    }
    set vdd [dict get [corner $corner] vdd]
    lassign [dict get $description supplies] power ground
    set lines [list "* $cell at $corner" [models $corner] ".include \"[file normalize $netlist]\""]
    lappend lines ".temp [dict get [corner $corner] temp]" \
        ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=1" \
        "v$power $power 0 $vdd" "v$ground $ground 0 0" \
        "xdut [dict get $description ports] $cell"
    join $lines \n
}

proc char::ngspice {folder deck} {
    global env
    set init [kit_file libs.tech ngspice .spiceinit]
    if {[auto_execok ngspice] eq {}} {
        fail "ngspice is not on PATH"
    }
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]
    write_file [file join $folder deck.sp] $deck
    file delete [file join $folder ngspice.log]
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b deck.sp > ngspice.log 2>@1
    } on error {message} {
        fail "ngspice failed in $folder: $message"
    } finally {
        cd $here
    }
    file join $folder ngspice.log
}

# MEASUREMENTS
# Reads the CHAR lines of a log: one for each label, each with every field.
# The first line of an ngspice log that tells of a failed run, or nothing
proc char::log_error {text} {
    foreach pattern {{^\s*Error\M.*} {^.*\mfailed!?\s*$} {.*[Tt]imestep too small.*} {.*simulation\(s\) aborted.*}} {
        if {[regexp -line $pattern $text line]} {
            return [string trim $line]
        }
    }
    return {}
}

proc char::measurements {log labels fields} {
    set text [read_file $log]
    set error [log_error $text]
    if {$error ne {}} {
        fail "$log: $error"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^CHAR\s+(\S+)\s*(.*)$} $line -> label rest]} continue
        if {[dict exists $found $label]} {
            fail "$log: two lines for $label"
        }
        set values [dict create]
        foreach word $rest {
            if {![regexp {^([a-z0-9_]+)=(.*)$} $word -> key value]} {
                fail "$log: unparsed word \"$word\" in: $line"
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail "$log: $key of $label is \"$value\", not a number"
            }
            dict set values $key $value
        }
        foreach key $fields {
            if {![dict exists $values $key]} {
                fail "$log: $label has no $key in: $line"
            }
        }
        dict set found $label $values
    }
    foreach label $labels {
        if {![dict exists $found $label]} {
            fail "$log: no measurement line for $label"
        }
    }
    return $found
}

proc char::inside {what time stop} {
    if {$time > $stop} {
        fail "$what ends at [format %.4g $time] ns, past the window's end at [format %.4g $stop] ns"
    }
}

# Share of the swing between the slew thresholds, which turns an index
# slew into the length of a straight ramp
proc char::slew_share {} {
    variable thresholds
    expr {([dict get $thresholds upper] - [dict get $thresholds lower]) / 100.0}
}

# ARC RUN
# A straight ramp whose 20 to 80 % time is the index slew; it is centred on
# the input threshold, and the window after it grows with the load. A
# state-holding cell first gets its side pins set, which moves them from
# levels that force the internal node to the side state.
proc char::schedule {description arc corner slews loads} {
    variable thresholds
    variable start_ns
    variable preset_ns
    foreach slew $slews { foreach load $loads { check_point $slew $load } }
    lassign [dict get $description window] base per_pf
    set share [slew_share]
    set preset [expr {[dict get $description kind] eq "state" ? $preset_ns : 0}]
    set begin [expr {$start_ns + $preset}]
    set points {}
    foreach state [dict get $arc states] {
        foreach edge {rise fall} {
            if {$state ni [dict get $arc cases $edge]} continue
            set levels [preset_levels $description $arc $state $edge]
            foreach slew $slews {
                foreach load $loads {
                    set ramp [expr {$slew / $share}]
                    lappend points [dict create state $state edge $edge slew $slew load $load ramp $ramp \
                        preset $preset levels $levels begin $begin \
                        middle [expr {$begin + $ramp * [dict get $thresholds input] / 100.0}] \
                        stop [expr {$begin + $ramp + $base + $per_pf * $load}]]
                }
            }
        }
    }
    return $points
}

# Each side pin's level during the preset and during the edge
proc char::preset_levels {description arc state edge} {
    set related [dict get $arc related]
    set from [expr {$edge eq "rise" ? 0 : 1}]
    set sides [lsearch -all -inline -exact -not [dict get $description inputs] $related]
    set forced [dict create]
    dict for {node -} [dict get $description next] {
        set forced [forcing $description $node [dict get $state $node] $related $from]
    }
    set levels [dict create]
    foreach pin $sides {
        set after [dict get $state $pin]
        set before [expr {[dict exists $forced $pin] ? [dict get $forced $pin] : $after}]
        dict set levels $pin [list $before $after]
    }
    return $levels
}

proc char::arc_deck {description arc corner netlist points} {
    variable thresholds
    variable start_ns
    variable loads
    variable near
    set vdd [dict get [corner $corner] vdd]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set negative [expr {[dict get $arc sense] eq "negative_unate"}]
    set level(input) [expr {$vdd * [dict get $thresholds input] / 100.0}]
    set level(output) [expr {$vdd * [dict get $thresholds output] / 100.0}]
    set level(lower) [expr {$vdd * [dict get $thresholds lower] / 100.0}]
    set level(upper) [expr {$vdd * [dict get $thresholds upper] / 100.0}]
    set power [lindex [dict get $description supplies] 0]
    set held [expr {[dict get $description kind] eq "state"}]

    set lines [list [header $description $corner $netlist]]
    lappend lines "v$related $related 0 pwl(0 0 1n $vdd)"
    foreach pin [dict get $description inputs] {
        if {$pin ne $related} {
            lappend lines [expr {$held ? "v$pin $pin 0 pwl(0 0 1n 0)" : "v$pin $pin 0 0"}]
        }
    }
    foreach pin [dict get $description outputs] {
        lappend lines "c$pin $pin 0 [lindex $loads 0]p"
    }
    lappend lines .control "set num_threads=1"

    # One loop for each side state and input edge, over the grid
    set groups [dict create]
    set k 0
    foreach point $points {
        dict lappend groups [list [dict get $point state] [dict get $point edge]] [incr k]
    }
    dict for {key numbers} $groups {
        lassign $key state edge
        set first [lindex $numbers 0]
        set head [lindex $points [expr {$first - 1}]]
        set preset [dict get $head preset]
        set begin [dict get $head begin]
        set out [expr {($edge eq "rise") != $negative ? "rise" : "fall"}]
        lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
        lassign [expr {$out eq "rise" ? [list lower upper] : [list upper lower]}] early late
        set settle [expr {$out eq "rise" ? "gt [expr {$vdd * (1 - $near)}]" : "lt [expr {$vdd * $near}]"}]
        # The static currents after the edge come from an operating point
        # at the final levels, since a run ends before its tail is quiet.
        set final [list "  alter @v$related\[pwl\] = \[ 0 $to 1n $to \]"]
        set sides {}
        dict for {pin levels} [dict get $head levels] {
            lassign [lmap value $levels {expr {$value ? $vdd : 0}}] before after
            if {$held} {
                lappend final "  alter @v$pin\[pwl\] = \[ 0 $after 1n $after \]"
                lappend sides "  alter @v$pin\[pwl\] = \[ 0 $before [expr {$preset / 10}]n $before [expr {$preset / 5}]n $after \]"
            } else {
                lappend lines "alter v$pin = $after"
            }
        }
        set names {loads ends stops steps}
        foreach name $names { set list($name) {} }
        foreach number $numbers {
            set point [lindex $points [expr {$number - 1}]]
            lappend list(loads) [dict get $point load]p
            lappend list(ends) [format %.6gn [expr {$begin + [dict get $point ramp]}]]
            lappend list(stops) [format %.6gn [dict get $point stop]]
            lappend list(steps) [format %.4gp [step [dict get $point slew] [dict get $point load]]]
        }
        foreach name $names {
            lappend lines "set $name = ( $list($name) )"
        }

        # A held cell is measured from the end of its preset
        if {$preset > 0} {
            set delay "td=${preset}n "
            set since "from=${preset}n"
            set starting [list \
                "  meas tran iin0 find i(v$related) at=${preset}n" \
                "  meas tran ivdd0 find i(v$power) at=${preset}n" \
                "  meas tran ystart find v($output) at=${preset}n"]
        } else {
            set delay {}
            set since from=0
            set starting [list \
                "  let iin0 = i(v$related)\[0\]" \
                "  let ivdd0 = i(v$power)\[0\]" \
                "  let ystart = v($output)\[0\]"]
        }
        lappend lines "foreach k [lmap number $numbers {expr {$number - $first + 1}}]" \
            "  alter c$output = \$loads\[\$k\]" \
            {*}$final \
            "  op" \
            "  let static = i(v$related)" \
            "  set iin1 = \"\$&static\"" \
            "  let static = i(v$power)" \
            "  set ivdd1 = \"\$&static\"" \
            "  let static = v($output)" \
            "  set yfinal = \"\$&static\"" \
            "  destroy all" \
            {*}$sides \
            "  alter @v$related\[pwl\] = \[ 0 $from ${begin}n $from \$ends\[\$k\] $to \]" \
            "  stop when time gt \$ends\[\$k\] when v($output) $settle" \
            "  tran \$steps\[\$k\] \$stops\[\$k\]" \
            "  meas tran tin when v($related)=$level(input) ${delay}$edge=1" \
            "  meas tran tout when v($output)=$level(output) ${delay}$out=1" \
            "  meas tran tearly when v($output)=$level($early) ${delay}$out=1" \
            "  meas tran tlate when v($output)=$level($late) ${delay}$out=1" \
            "  let last = length(time) - 1" \
            "  let tend = time\[last\]" \
            "  meas tran qin integ i(v$related) $since to=\$&tend" \
            "  meas tran qvdd integ i(v$power) $since to=\$&tend" \
            {*}$starting \
            "  let yend = v($output)\[last\]" \
            "  let number = \$k + [expr {$first - 1}]" \
            "  echo \"CHAR p\$&number tin=\$&tin tout=\$&tout tearly=\$&tearly tlate=\$&tlate qin=\$&qin qvdd=\$&qvdd iin0=\$&iin0 iin1=\$iin1 ivdd0=\$&ivdd0 ivdd1=\$ivdd1 ystart=\$&ystart yend=\$&yend yfinal=\$yfinal tend=\$&tend\"" \
            "  destroy all" \
            "  delete all" \
            "end"
    }
    lappend lines quit .endc .end
    join $lines \n
}

# The step limit, in ps, is a twentieth of the output edge that the point
# is expected to make: a 20 to 80 % time that grows with the load and with
# the input ramp, set a little below the fastest edge that any cell of the
# library made at each grid point. The run stops once the output has
# settled, so the fine steps cover the edges and not a quiet tail.
proc char::step {slew load {expected_edge {}}} {
    variable edge
    variable edge_steps
    variable fixed_step
    if {$fixed_step ne {}} {
        return $fixed_step
    }
    if {$expected_edge eq {}} {
        set expected_edge $edge
    }
    lassign $expected_edge base per_pf per_slew
    set expected [expr {$base + $per_pf * $load + $per_slew * 1000 * $slew}]
    expr {max(0.5, min(20.0, $expected / $edge_steps))}
}

# Figures of one point, in ns, pF and pJ
proc char::point_figures {point values vdd negative} {
    variable settled
    set out [expr {([dict get $point edge] eq "rise") != $negative ? "rise" : "fall"}]
    set middle [dict get $point middle]
    set stop [dict get $point stop]
    dict with values {}
    set before [expr {$out eq "rise" ? 0 : $vdd}]
    set after [expr {$out eq "rise" ? $vdd : 0}]
    set where "[dict get $point edge] at slew [dict get $point slew] ns, load [dict get $point load] pF, [state_text [dict get $point state]]"
    if {abs($ystart - $before) > 0.1 * $vdd} {
        fail "the output starts at $ystart V, not at $before V ($where)"
    }
    if {abs($yend - $after) > $settled * $vdd} {
        fail "the output is at $yend V at the run's end, not yet within [expr {100 * $settled}] % of $after V ($where)"
    }
    if {abs($yfinal - $after) > $settled * $vdd} {
        fail "the operating point at the final levels puts the output at $yfinal V, not within [expr {100 * $settled}] % of $after V ($where)"
    }
    inside "the output edge ($where)" [expr {$tlate * 1e9}] $stop
    set delay [expr {($tout - $tin) * 1e9}]
    set slew [expr {($tlate - $tearly) * 1e9}]
    if {$slew <= 0} {
        fail "the output makes a slew of $slew ns ($where)"
    }
    set origin [expr {[dict get $point preset] * 1e-9}]
    set split [expr {$middle * 1e-9}]
    set charge [expr {-($qin - $iin0 * ($split - $origin) - $iin1 * ($tend - $split))}]
    set capacitance [expr {abs($charge) / $vdd * 1e12}]
    if {$charge * ([dict get $point edge] eq "rise" ? 1 : -1) <= 0} {
        fail "the input source gives a charge of $charge C on its [dict get $point edge] ($where)"
    }
    set supplied [expr {-$vdd * ($qvdd - $ivdd0 * ($split - $origin) - $ivdd1 * ($tend - $split))}]
    if {$out eq "rise"} {
        set supplied [expr {$supplied - [dict get $point load] * 1e-12 * ($yend - $ystart) * $vdd}]
    }
    dict create out $out delay $delay slew $slew capacitance $capacitance energy [expr {$supplied * 1e12}]
}

proc char::characterise_arc {description arcname corner netlist folder slews loads} {
    set arc {}
    foreach candidate [dict get $description arcs] {
        if {[dict get $candidate name] eq $arcname} {
            set arc $candidate
        }
    }
    if {$arc eq {}} {
        fail "[dict get $description name] has no arc $arcname (arcs: [lmap candidate [dict get $description arcs] {dict get $candidate name}])"
    }
    set points [schedule $description $arc $corner $slews $loads]
    set log [ngspice $folder [arc_deck $description $arc $corner $netlist $points]]
    set labels [labels p [llength $points]]
    variable fields
    set found [measurements $log $labels $fields]

    set vdd [dict get [corner $corner] vdd]
    set negative [expr {[dict get $arc sense] eq "negative_unate"}]
    set states [dict get $arc states]
    set figures [dict create]
    foreach point $points label $labels {
        set figure [point_figures $point [dict get $found $label] $vdd $negative]
        dict lappend figures [list [dict get $point edge] [dict get $point state]] $figure
    }

    set result [dict create cell [dict get $description name] corner $corner arc $arcname \
        related [dict get $arc related] output [dict get $arc output] sense [dict get $arc sense] \
        when [dict get $arc when] states $states slews $slews loads $loads]
    foreach edge {rise fall} {
        set delays {}
        set transitions {}
        set energies {}
        set capacitances {}
        set capacitances_by_state {}
        set cases [dict get $arc cases $edge]
        foreach state $cases {
            set rows [dict get $figures [list $edge $state]]
            lappend delays [lmap row $rows {dict get $row delay}]
            lappend transitions [lmap row $rows {dict get $row slew}]
            lappend energies [lmap row $rows {dict get $row energy}]
            lappend capacitances_by_state [lmap row $rows {dict get $row capacitance}]
            lappend capacitances {*}[lindex $capacitances_by_state end]
            set out [dict get [lindex $rows 0] out]
        }
        set picks [slowest $delays]
        set at -1
        dict set result cell_$out [lmap pick $picks {lindex $delays $pick [incr at]}]
        set at -1
        dict set result ${out}_transition [lmap pick $picks {lindex $transitions $pick [incr at]}]
        dict set result ${out}_power [lmap column [transpose $energies] {mean $column}]
        dict set result slowest_state_$out [lmap pick $picks {state_text [lindex $cases $pick]}]
        dict set result ${edge}_capacitance [list [mean $capacitances] \
            [tcl::mathfunc::min {*}$capacitances] [tcl::mathfunc::max {*}$capacitances]]
        dict set result ${edge}_capacitance_points [lmap column [transpose $capacitances_by_state] {mean $column}]
    }
    return $result
}

# LEAKAGE RUN
proc char::leakage_deck {description corner netlist} {
    set vdd [dict get [corner $corner] vdd]
    set power [lindex [dict get $description supplies] 0]
    set inputs [dict get $description inputs]
    set lines [list [header $description $corner $netlist]]
    foreach pin $inputs {
        lappend lines "v$pin $pin 0 0"
    }
    lappend lines ".option gmin=1e-15" .control "set num_threads=1"

    set k 0
    foreach state [side_states $inputs] {
        incr k
        dict for {pin value} $state {
            lappend lines "alter v$pin = [expr {$value ? $vdd : 0}]"
        }
        lappend lines op "let power = [power_drawn $vdd $power $state]" "echo \"CHAR s$k power=\$&power\"" "destroy all"
    }
    lappend lines quit .endc .end
    join $lines \n
}

# The power that the supply and the inputs give at an operating point. An
# input held high feeds gate leakage, so every source counts.
proc char::power_drawn {vdd power levels} {
    set terms [list "$vdd * i(v$power)"]
    dict for {pin value} $levels {
        if {$value} {
            lappend terms "$vdd * i(v$pin)"
        }
    }
    return "-([join $terms { + }])"
}

# A state-holding cell has two operating points where its inputs leave the
# node to itself, so each state is a deck of its own whose nodeset on the
# output picks the state. The output level is read back and judged.
proc char::held_leakage_deck {description corner netlist entry} {
    set vdd [dict get [corner $corner] vdd]
    set power [lindex [dict get $description supplies] 0]
    set output [lindex [dict get $description outputs] 0]
    set lines [list [header $description $corner $netlist]]
    dict for {pin value} [dict get $entry inputs] {
        lappend lines "v$pin $pin 0 [expr {$value ? $vdd : 0}]"
    }
    lappend lines ".nodeset v($output)=[expr {[dict get $entry when $output] ? $vdd : 0}]" \
        ".option gmin=1e-15" .control "set num_threads=1" op \
        "let power = [power_drawn $vdd $power [dict get $entry inputs]]" "let level = v($output)" \
        "echo \"CHAR s power=\$&power level=\$&level\"" quit .endc .end
    join $lines \n
}

# Input levels of each leakage state; a state-holding cell adds its output
# level, which tells its held states apart in Liberty's when
proc char::leakage_states {description} {
    if {[dict get $description kind] ne "state"} {
        return [lmap state [side_states [dict get $description inputs]] {
            dict create inputs $state when $state
        }]
    }
    set entries {}
    foreach held [held_states $description] {
        set inputs [dict get $held inputs]
        set when $inputs
        foreach output [dict get $description outputs] {
            dict set when $output [evaluate [dict get $description function $output] [dict get $held state]]
        }
        lappend entries [dict create inputs $inputs when $when]
    }
    return $entries
}

proc char::characterise_leakage {description corner netlist folder} {
    variable settled
    set entries [leakage_states $description]
    set states [lmap entry $entries {dict get $entry when}]
    set labels [labels s [llength $states]]
    if {[dict get $description kind] eq "state"} {
        set vdd [dict get [corner $corner] vdd]
        set output [lindex [dict get $description outputs] 0]
        set found [dict create]
        foreach entry $entries label $labels {
            set log [ngspice [file join $folder $label] [held_leakage_deck $description $corner $netlist $entry]]
            set values [dict get [measurements $log s {power level}] s]
            set rail [expr {[dict get $entry when $output] ? $vdd : 0}]
            if {abs([dict get $values level] - $rail) > $settled * $vdd} {
                fail "$log: the operating point puts $output at [dict get $values level] V, not in the state [state_text [dict get $entry when]]"
            }
            dict set found $label $values
        }
        set log $folder
    } else {
        set log [ngspice $folder [leakage_deck $description $corner $netlist]]
        set found [measurements $log $labels power]
    }
    set powers {}
    foreach label $labels state $states {
        set watts [dict get $found $label power]
        if {$watts < -1e-15} {
            fail "$log: the supply takes $watts W back in [state_text $state]"
        }
        lappend powers [format %.6g [expr {$watts * 1e12}]]
    }
    dict create cell [dict get $description name] corner $corner arc leakage \
        states $states leakage $powers mean [format %.6g [mean $powers]]
}

# HOLD RUN
# Walks a state-holding cell through every state that it must hold: the
# levels that force the node, then one move to the inputs that leave it to
# itself. The output must sit at the level that the next-state function
# gives at the end of each step.
proc char::hold_steps {description} {
    set node [lindex [dict keys [dict get $description next]] 0]
    set rule [dict get $description next $node]
    set output [lindex [dict get $description outputs] 0]
    set steps {}
    set value {}
    foreach held [held_states $description] {
        set inputs [dict get $held inputs]
        if {[dict get $held preset] eq $inputs} continue
        foreach vector [list [dict get $held preset] $inputs] {
            set before [expr {$value eq {} ? 0 : $value}]
            set value [evaluate $rule [dict merge $vector [list $node $before]]]
            lappend steps [dict create inputs $vector \
                expected [evaluate [dict get $description function $output] [dict merge $vector [list $node $value]]]]
        }
    }
    if {![llength $steps]} {
        fail "[dict get $description name]: no state is held"
    }
    return $steps
}

proc char::hold_deck {description corner netlist steps} {
    variable hold_step_ns
    set vdd [dict get [corner $corner] vdd]
    set output [lindex [dict get $description outputs] 0]
    set lines [list [header $description $corner $netlist]]
    foreach pin [dict get $description inputs] {
        set points {}
        set k 0
        foreach step $steps {
            set level [expr {[dict get $step inputs $pin] ? $vdd : 0}]
            set at [expr {$k * $hold_step_ns}]
            if {$k == 0} {
                lappend points 0 $level
            } else {
                lappend points ${at}n [lindex $points end] [format %.6gn [expr {$at + 0.05}]] $level
            }
            incr k
        }
        lappend lines "v$pin $pin 0 pwl($points)"
    }
    lappend lines "c$output $output 0 0.0234p" .control "set num_threads=1" \
        "tran 10p [expr {[llength $steps] * $hold_step_ns}]n"
    for {set k 1} {$k <= [llength $steps]} {incr k} {
        lappend lines "meas tran level$k find v($output) at=[format %.6gn [expr {$k * $hold_step_ns - 0.01}]]" \
            "echo \"CHAR h$k level=\$&level$k\""
    }
    lappend lines quit .endc .end
    join $lines \n
}

# The level of each step against its rail
proc char::hold_figures {steps found vdd} {
    variable settled
    set levels {}
    set k 0
    foreach step $steps {
        set level [dict get $found h[incr k] level]
        set rail [expr {[dict get $step expected] ? $vdd : 0}]
        if {abs($level - $rail) > $settled * $vdd} {
            fail "the output is at $level V after step $k ([state_text [dict get $step inputs]]), not within [expr {100 * $settled}] % of $rail V"
        }
        lappend levels [format %.4g $level]
    }
    return $levels
}

proc char::characterise_hold {description corner netlist folder} {
    if {[dict get $description kind] ne "state"} {
        fail "[dict get $description name] holds no state"
    }
    set steps [hold_steps $description]
    set log [ngspice $folder [hold_deck $description $corner $netlist $steps]]
    set found [measurements $log [labels h [llength $steps]] level]
    set levels [hold_figures $steps $found [dict get [corner $corner] vdd]]
    dict create cell [dict get $description name] corner $corner arc hold \
        steps [lmap step $steps {state_text [dict get $step inputs]}] \
        expected [lmap step $steps {dict get $step expected}] levels $levels
}

# MAIN
proc char::main {arguments} {
    variable root
    set usage "usage: tclsh char/char.tcl -corner CORNER -cell CELL -arc ARC \[-slews LIST -loads LIST -netlist FILE -folder DIR -step PS\]"
    lassign [options $arguments [dict create -slews {} -loads {} -netlist {} -folder {} -step {}] \
        {-corner -cell -arc -slews -loads -netlist -folder -step} {-corner -cell -arc} $usage] options rest
    if {[llength $rest]} {
        fail "unexpected words: $rest; $usage"
    }
    set step [dict get $options -step]
    if {$step ne {} && (![string is double -strict $step] || $step <= 0)} {
        fail "the step $step is not a time in ps"
    }
    variable fixed_step $step
    set cell [dict get $options -cell]
    set corner [dict get $options -corner]
    set arc [dict get $options -arc]
    corner $corner
    set description [describe $cell]
    lassign [grid_of $description] slews loads
    foreach axis {slews loads} {
        if {[dict get $options -$axis] ne {}} {
            set $axis [dict get $options -$axis]
        }
    }
    set dynamic [expr {[dict get $description kind] eq "dynamic"}]
    set netlist [dict get $options -netlist]
    if {$netlist eq {}} {
        set netlist [file join $root build extracted $cell.spice]
    }
    set folder [dict get $options -folder]
    if {$folder eq {}} {
        set folder [run_folder $corner $cell $arc]
    }
    file delete [file join $folder result.tcl]
    if {$arc eq "leakage" && $dynamic} {
        set result [characterise_dynamic_leakage $description $corner $netlist $folder]
    } elseif {$arc eq "leakage"} {
        set result [characterise_leakage $description $corner $netlist $folder]
    } elseif {$arc eq "hold"} {
        set result [characterise_hold $description $corner $netlist $folder]
    } elseif {$dynamic} {
        if {$arc ni [dict get $description inputs]} {
            fail "$cell has no input $arc (jobs: [jobs $cell])"
        }
        set result [characterise_edges $description $arc $corner $netlist $folder $slews $loads]
    } else {
        set result [characterise_arc $description $arc $corner $netlist $folder $slews $loads]
    }
    write_result [file join $folder result.tcl] $result
    return [file join $folder result.tcl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
