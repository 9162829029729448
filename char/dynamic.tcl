namespace eval char {
    variable armed_ns 0.05      ;# the precharge pin starts to rise here
    variable arm_ramp 0.0186    ;# its 20 to 80 % time on that rise, ns
    variable arm_settle_ns 0.1  ;# from the end of that rise to an operand edge
    variable evaluate {3 30}    ;# before the precharge pin falls: ns, and ns for each pF
    variable leakage_ns 200000  ;# settle before leakage is read
    variable dynamic_fields {tin qin qvdd iin0 ivdd0 tend}
    variable output_fields {tout tearly tlate ystart yend}
}

# The end of the precharge pin's rise that arms a run
proc char::armed_at {} {
    variable armed_ns
    variable arm_ramp
    expr {$armed_ns + $arm_ramp / [slew_share]}
}

# EDGE RUNS OF A PRECHARGED CELL
# Every deck starts with the precharge pin low and the side pairs already at
# their levels, then raises the precharge pin. An operating point with it
# high is no start: with the tree off each node is a latch of keeper, hold
# device and inverter, and settles with both rails high.
proc char::edge_groups {description related} {
    set arcs {}
    foreach arc [dict get $description arcs] {
        if {[dict get $arc related] eq $related} {
            lappend arcs $arc
        }
    }
    if {![llength $arcs]} {
        fail "[dict get $description name] has no arc from $related"
    }
    set groups {}
    foreach edge {rise fall} {
        set states {}
        foreach arc $arcs {
            foreach state [dict get $arc cases $edge] {
                if {$state ni $states} {
                    lappend states $state
                }
            }
        }
        foreach state $states {
            set moved {}
            foreach arc $arcs {
                if {$state in [dict get $arc cases $edge]} {
                    lappend moved [dict get $arc output]
                }
            }
            lappend groups [dict create edge $edge state $state outputs $moved]
        }
    }
    return $groups
}

# Times of one point: the related edge starts at begin, after the precharge
# pin has risen (an operand edge) or after the block has evaluated (the
# precharge pin's fall). The fall waits until the tree's inner nodes have
# discharged as well as the outputs, because charge still on them leaves
# precharge less to restore and the delay reads short. At slow_1p08V_125C
# and 1 fF every discharged node is within 0.2 mV of ground after 3 ns.
proc char::edge_schedule {description related slews loads} {
    variable thresholds
    variable armed_ns
    variable arm_settle_ns
    variable evaluate
    foreach slew $slews { foreach load $loads { check_point $slew $load } }
    lassign [dict get $description window] base per_pf
    set share [slew_share]
    set armed [armed_at]
    set precharge [dict get $description precharge]
    set points {}
    foreach group [edge_groups $description $related] {
        foreach slew $slews {
            foreach load $loads {
                set ramp [expr {$slew / $share}]
                if {$related ne $precharge} {
                    set begin [expr {$armed + $arm_settle_ns}]
                } elseif {[dict get $group edge] eq "fall"} {
                    lassign $evaluate wait per_load
                    set begin [expr {$armed + $wait + $per_load * $load}]
                } else {
                    set begin $armed_ns
                }
                lappend points [dict merge $group [dict create slew $slew load $load ramp $ramp begin $begin \
                    middle [expr {$begin + $ramp * [dict get $thresholds input] / 100.0}] \
                    stop [expr {$begin + $ramp + $base + $per_pf * $load}]]]
            }
        }
    }
    return $points
}

proc char::edge_deck {description related corner netlist points} {
    variable thresholds
    variable armed_ns
    variable near
    set vdd [dict get [corner $corner] vdd]
    set precharge [dict get $description precharge]
    set power [lindex [dict get $description supplies] 0]
    set outputs [dict get $description outputs]
    foreach name {input output lower upper} {
        set level($name) [expr {$vdd * [dict get $thresholds $name] / 100.0}]
    }
    set armed [armed_at]

    set lines [list [header $description $corner $netlist]]
    foreach pin [dict get $description inputs] {
        lappend lines "v$pin $pin 0 pwl(0 0 1n 0)"
    }
    foreach pin $outputs {
        lappend lines "c$pin $pin 0 [dict get [lindex $points 0] load]p"
    }
    lappend lines .control "set num_threads=1"

    set k 0
    foreach point $points {
        incr k
        lassign [lmap key {edge state outputs load ramp begin stop slew} {dict get $point $key}] \
            edge state moved load ramp begin stop slew
        set end [expr {$begin + $ramp}]
        set ns [list [format %.6gn $armed_ns] [format %.6gn $armed] [format %.6gn $begin] [format %.6gn $end]]
        lappend lines "* point $k: $related $edge, [state_text $state], slew $slew ns, load $load pF"
        foreach pin $outputs {
            lappend lines "alter c$pin = ${load}p"
        }
        dict for {pin value} $state {
            set high [expr {$value ? $vdd : 0}]
            if {$pin eq $precharge} {
                lappend lines "alter @v$pin\[pwl\] = \[ 0 0 [lindex $ns 0] 0 [lindex $ns 1] $vdd \]"
            } else {
                lappend lines "alter @v$pin\[pwl\] = \[ 0 $high 1n $high \]"
            }
        }
        if {$related eq $precharge && $edge eq "fall"} {
            lappend lines "alter @v$related\[pwl\] = \[ 0 0 [lindex $ns 0] 0 [lindex $ns 1] $vdd [lindex $ns 2] $vdd [lindex $ns 3] 0 \]"
        } else {
            lappend lines "alter @v$related\[pwl\] = \[ 0 0 [lindex $ns 2] 0 [lindex $ns 3] $vdd \]"
        }

        lassign [expr {$edge eq "rise" ? [list lower upper] : [list upper lower]}] early late
        set settle [expr {$edge eq "rise" ? "gt [expr {$vdd * (1 - $near)}]" : "lt [expr {$vdd * $near}]"}]
        set conditions [lmap pin $moved {string cat "when v($pin) $settle"}]
        lappend lines "stop when time gt [lindex $ns 3] [join $conditions]" \
            "tran [format %.4gp [step $slew $load [dict get $description edge]]] [format %.6gn $stop]" \
            "meas tran tin when v($related)=$level(input) $edge=1" \
            "let last = length(time) - 1" \
            "let tend = time\[last\]" \
            "meas tran iin0 find i(v$related) at=[lindex $ns 2]" \
            "meas tran ivdd0 find i(v$power) at=[lindex $ns 2]" \
            "meas tran qin integ i(v$related) from=[lindex $ns 2] to=\$&tend" \
            "meas tran qvdd integ i(v$power) from=[lindex $ns 2] to=\$&tend"
        set fields "tin=\$&tin qin=\$&qin qvdd=\$&qvdd iin0=\$&iin0 ivdd0=\$&ivdd0 tend=\$&tend"
        foreach pin $moved {
            set at [lsearch -exact $outputs $pin]
            lappend lines "meas tran tout$at when v($pin)=$level(output) $edge=1" \
                "meas tran tearly$at when v($pin)=$level($early) $edge=1" \
                "meas tran tlate$at when v($pin)=$level($late) $edge=1" \
                "meas tran ystart$at find v($pin) at=[lindex $ns 2]" \
                "let yend$at = v($pin)\[last\]"
            append fields " tout$at=\$&tout$at tearly$at=\$&tearly$at tlate$at=\$&tlate$at ystart$at=\$&ystart$at yend$at=\$&yend$at"
        }
        lappend lines "echo \"CHAR p$k $fields\"" "destroy all" "delete all"
    }
    lappend lines quit .endc .end
    join $lines \n
}

# Figures of one point for each output that moved, in ns, pF and pJ. The
# whole energy that the supply gives in the edge goes to every output that
# moved, as it cannot be told apart in one transient.
proc char::edge_figures {description point values vdd} {
    variable settled
    variable near
    set outputs [dict get $description outputs]
    set edge [dict get $point edge]
    set where "[dict get $point edge] at slew [dict get $point slew] ns, load [dict get $point load] pF, [state_text [dict get $point state]]"
    set before [expr {$edge eq "rise" ? 0 : $vdd}]
    set after [expr {$edge eq "rise" ? $vdd : 0}]
    set tin [dict get $values tin]
    set tend [dict get $values tend]
    set begin [expr {[dict get $point begin] * 1e-9}]

    set charge [expr {-([dict get $values qin] - [dict get $values iin0] * ($tend - $begin))}]
    if {$charge * ($edge eq "rise" ? 1 : -1) <= 0} {
        fail "the input source gives a charge of $charge C on its $edge ($where)"
    }
    set supplied [expr {-$vdd * ([dict get $values qvdd] - [dict get $values ivdd0] * ($tend - $begin))}]
    set figures [dict create]
    foreach pin [dict get $point outputs] {
        set at [lsearch -exact $outputs $pin]
        foreach field {tout tearly tlate ystart yend} {
            set $field [dict get $values $field$at]
        }
        if {abs($ystart - $before) > 0.1 * $vdd} {
            fail "$pin starts at $ystart V, not at $before V ($where)"
        }
        # Only the precharge pin falls, and only once the cell has evaluated
        if {$edge eq "fall" && abs($ystart - $before) > $near * $vdd} {
            fail "$pin is at $ystart V as the precharge pin falls, not yet within [expr {100 * $near}] % of $before V ($where)"
        }
        if {abs($yend - $after) > $settled * $vdd} {
            fail "$pin is at $yend V at the run's end, not yet within [expr {100 * $settled}] % of $after V ($where)"
        }
        inside "the edge of $pin ($where)" [expr {$tlate * 1e9}] [dict get $point stop]
        set slew [expr {($tlate - $tearly) * 1e9}]
        if {$slew <= 0} {
            fail "$pin makes a slew of $slew ns ($where)"
        }
        if {$edge eq "rise"} {
            set supplied [expr {$supplied - [dict get $point load] * 1e-12 * ($yend - $ystart) * $vdd}]
        }
        dict set figures $pin [dict create delay [expr {($tout - $tin) * 1e9}] slew $slew]
    }
    dict create outputs $figures capacitance [expr {abs($charge) / $vdd * 1e12}] energy [expr {$supplied * 1e12}]
}

proc char::characterise_edges {description related corner netlist folder slews loads} {
    variable dynamic_fields
    variable output_fields
    set points [edge_schedule $description $related $slews $loads]
    set log [ngspice $folder [edge_deck $description $related $corner $netlist $points]]
    set found [measurements $log [labels p [llength $points]] $dynamic_fields]
    set vdd [dict get [corner $corner] vdd]
    set outputs [dict get $description outputs]

    # Figures by output, edge and side state, each a list over the grid
    set figures [dict create]
    set capacitances [dict create rise {} fall {}]
    set k 0
    foreach point $points {
        set values [dict get $found p[incr k]]
        foreach pin [dict get $point outputs] {
            set at [lsearch -exact $outputs $pin]
            foreach field $output_fields {
                if {![dict exists $values $field$at]} {
                    fail "$log: p$k has no $field$at"
                }
            }
        }
        set figure [edge_figures $description $point $values $vdd]
        set edge [dict get $point edge]
        dict lappend capacitances $edge [dict get $figure capacitance]
        dict for {pin numbers} [dict get $figure outputs] {
            dict lappend figures [list $pin $edge [dict get $point state]] \
                [dict merge $numbers [list energy [dict get $figure energy] capacitance [dict get $figure capacitance]]]
        }
    }

    set arcs {}
    foreach arc [dict get $description arcs] {
        if {[dict get $arc related] ne $related} continue
        set output [dict get $arc output]
        set result [dict create related $related output $output sense [dict get $arc sense] \
            when {} states [dict get $arc states] slews $slews loads $loads]
        foreach edge {rise fall} {
            set cases [dict get $arc cases $edge]
            if {![llength $cases]} continue
            set delays {}
            set transitions {}
            set energies {}
            foreach state $cases {
                set rows [dict get $figures [list $output $edge $state]]
                lappend delays [lmap row $rows {dict get $row delay}]
                lappend transitions [lmap row $rows {dict get $row slew}]
                lappend energies [lmap row $rows {dict get $row energy}]
            }
            set picks [slowest $delays]
            set at -1
            dict set result cell_$edge [lmap pick $picks {lindex $delays $pick [incr at]}]
            set at -1
            dict set result ${edge}_transition [lmap pick $picks {lindex $transitions $pick [incr at]}]
            dict set result ${edge}_power [lmap column [transpose $energies] {mean $column}]
            dict set result slowest_state_$edge [lmap pick $picks {state_text [lindex $cases $pick]}]
        }
        lappend arcs $result
    }

    set result [dict create cell [dict get $description name] corner $corner arc $related \
        related $related slews $slews loads $loads arcs $arcs]
    foreach edge {rise fall} {
        set values [dict get $capacitances $edge]
        if {[llength $values]} {
            dict set result ${edge}_capacitance [list [mean $values] \
                [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
        }
    }
    return $result
}

# LEAKAGE OF A PRECHARGED CELL
# The states that the cell rests in: precharge with the pairs at the spacer,
# then the precharge pin high with the spacer and with each valid code. Each
# is reached through precharge and read after a long settle: the floating
# inner nodes of the tree drift for tens of microseconds at 25 C, and a
# state of CSA_CARRY_X1 read after 2 us was 32 % above its level at 200 us.
proc char::dynamic_states {description} {
    set precharge [dict get $description precharge]
    set inputs [dict get $description inputs]
    set spacer [dict create]
    foreach pin $inputs {
        dict set spacer $pin 0
    }
    set states [list $spacer [dict merge $spacer [list $precharge 1]]]
    foreach code [valid_codes [dict get $description pairs]] {
        lappend states [dict merge $spacer $code [list $precharge 1]]
    }
    return $states
}

proc char::dynamic_leakage_deck {description corner netlist state} {
    variable armed_ns
    variable leakage_ns
    set vdd [dict get [corner $corner] vdd]
    set power [lindex [dict get $description supplies] 0]
    set precharge [dict get $description precharge]
    set armed [armed_at]
    set lines [list [header $description $corner $netlist]]
    dict for {pin value} $state {
        set high [expr {$value ? $vdd : 0}]
        if {$pin eq $precharge && $value} {
            lappend lines "v$pin $pin 0 pwl(0 0 ${armed_ns}n 0 [format %.6gn $armed] $vdd)"
        } else {
            lappend lines "v$pin $pin 0 $high"
        }
    }
    set outputs [dict get $description outputs]
    set probes {}
    lappend lines ".option gmin=1e-15" .control "set num_threads=1" "tran 1n ${leakage_ns}n 0 [expr {$leakage_ns / 100.0}]n"
    foreach pin $outputs {
        set at [lsearch -exact $outputs $pin]
        lappend lines "meas tran start$at find v($pin) at=${armed_ns}n" \
            "meas tran end$at find v($pin) at=${leakage_ns}n"
        lappend probes "start$at=\$&start$at end$at=\$&end$at"
    }
    lappend lines "let last = length(time) - 1" \
        "let drawn = [power_drawn $vdd $power $state]" \
        "let power = drawn\[last\]" \
        "echo \"CHAR s power=\$&power [join $probes]\"" quit .endc .end
    join $lines \n
}

# Power drawn in each state, with every output read at the start and the
# end and judged against the function
proc char::characterise_dynamic_leakage {description corner netlist folder} {
    variable settled
    set vdd [dict get [corner $corner] vdd]
    set outputs [dict get $description outputs]
    set fields power
    for {set at 0} {$at < [llength $outputs]} {incr at} {
        lappend fields start$at end$at
    }
    set states [dynamic_states $description]
    set powers {}
    set levels {}
    set k 0
    foreach state $states {
        set run [file join $folder s[incr k]]
        set log [ngspice $run [dynamic_leakage_deck $description $corner $netlist $state]]
        set values [dict get [measurements $log s $fields] s]
        set at -1
        foreach pin $outputs {
            incr at
            set rail [expr {[evaluate [dict get $description function $pin] $state] ? $vdd : 0}]
            if {abs([dict get $values end$at] - $rail) > $settled * $vdd} {
                fail "$log: $pin ends at [dict get $values end$at] V, not in the state [state_text $state]"
            }
            if {abs([dict get $values start$at]) > $settled * $vdd} {
                fail "$log: $pin starts at [dict get $values start$at] V, not low in precharge"
            }
        }
        set watts [dict get $values power]
        if {$watts < -1e-15} {
            fail "$log: the supply takes $watts W back in [state_text $state]"
        }
        lappend powers [format %.6g [expr {$watts * 1e12}]]
        set level {}
        for {set at 0} {$at < [llength $outputs]} {incr at} {
            lappend level [format %.4g [dict get $values end$at]]
        }
        lappend levels $level
    }
    dict create cell [dict get $description name] corner $corner arc leakage \
        states $states leakage $powers mean [format %.6g [mean $powers]] outputs $outputs levels $levels
}
