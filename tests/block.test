package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block path]
set defs [file join $root tests cases block stream]
set build [file join $root build block]
source [file join $root block path.tcl]
set scratch [file normalize [makeDirectory block_scratch]]
if {[info exists env(PYTHON_EXE)]} { set python $env(PYTHON_EXE) } else { set python python3 }

proc report {name} {
    block::sta_path [char::read_file [file join $::cases $name]]
}

proc spef {name} {
    set caps [block::spef_caps [char::read_file [file join $::cases $name]]]
    dict map {net cap} $caps {format %.6g $cap}
}

# The STA, ngspice and ratio figures of a corner's path file
proc figures {corner} {
    set text [char::read_file [file join $::build path_$corner.txt]]
    if {![regexp -line {^path (\S+) (\S+) (\S+)$} $text -> sta spice ratio]} {
        error "path_$corner.txt has no path line"
    }
    list $sta $spice $ratio
}

# The routed netlist and its connections, read once and only by the tests
# that need them, so that a missing build file fails those tests
proc routed {} {
    global routed
    if {![info exists routed]} {
        set verilog [file join $::build 6_final.v]
        set netlist [block::read_netlist $verilog]
        lassign [block::connections [char::read_file $verilog]] connections
        set routed [list $netlist $connections]
    }
    return $routed
}

proc level {netlist net} {
    dict for {number name} [dict get $netlist names] {
        if {$name eq $net} {
            return [lindex [dict get $netlist levels] $number]
        }
    }
    error "no net $net"
}

# Runs stream.py from the project's root, where it finds build/gds
proc stream {def gds args} {
    set here [pwd]
    cd $::root
    try {
        exec $::python [file join $::root block stream.py] $def $gds {*}$args
    } on error {message options} {
        return -code error "$message (exit [lindex [dict get $options -errorcode] 2])"
    } finally {
        cd $here
    }
}

# PRODUCT FIGURES
foreach {number corner} {1 typ_1p20V_25C 2 slow_1p08V_125C} {
    test path-1.$number "the worst path simulated agrees with OpenSTA at $corner" -body {
        lassign [figures $corner] sta spice ratio
        list [block::path_agrees $sta $spice] [expr {[format %.3f [expr {$spice / $sta}]] == $ratio}]
    } -result {1 1}
}

test path-1.3 {each path file holds its corner's report, stage by stage with the report's edges and times} -body {
    set wrong {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set pins [block::sta_path [char::read_file [file join $build timing_$corner.rpt]]]
        set expected [list "start [dict get [lindex $pins 0] pin] [dict get [lindex $pins 0] edge]"]
        foreach stage [concat [block::stages $pins] [list [lindex $pins end]]] {
            lappend expected [format "stage %s %s %s %.1f" [dict get $stage pin] [dict get $stage kind] \
                [dict get $stage edge] [expr {[dict get $stage time] * 1e3}]]
        }
        lappend expected [format "path %.1f" [expr {[dict get [lindex $pins end] time] * 1e3}]]
        set found {}
        foreach line [split [char::read_file [file join $build path_$corner.txt]] \n] {
            switch -- [lindex $line 0] {
                start { lappend found $line }
                stage { lappend found [join [lrange $line 0 4]] }
                path { lappend found [join [lrange $line 0 1]] }
            }
        }
        if {$found ne $expected} {
            lappend wrong $corner $found
        }
    }
    set wrong
} -result {}

test path-1.4 {a missing path file fails} -body {
    figures nocorner
} -returnCodes error -match glob -result {char: cannot read */build/block/path_nocorner.txt: no such file}

# AGREEMENT LIMIT
test path-2.1 {ratios just inside the limit pass} -body {
    list [block::path_agrees 1000 901] [block::path_agrees 1000 1099]
} -result {1 1}

test path-2.2 {ratios just past the limit fail} -body {
    list [block::path_agrees 1000 899] [block::path_agrees 1000 1101]
} -result {0 0}

test path-2.3 {a factor of two either way fails} -body {
    list [block::path_agrees 669.5 1339.0] [block::path_agrees 669.5 334.8]
} -result {0 0}

test path-2.4 {a zero or negative STA delay fails} -body {
    list [block::path_agrees 0 668.3] [block::path_agrees -669.5 -668.3] [block::path_agrees -669.5 668.3]
} -result {0 0 0}

test path-2.5 {a zero or negative ngspice delay fails} -body {
    list [block::path_agrees 669.5 0] [block::path_agrees 669.5 -668.3]
} -result {0 0}

test path-2.6 {a delay that is no number fails} -body {
    block::path_agrees 669.5 {$&stage5}
} -returnCodes error -result {path: "$&stage5" is no delay}

# STA REPORT
test path-3.1 {the trimmed report gives every pin with its cell and edge} -body {
    set pins [report typ.rpt]
    list [lmap pin $pins {list [dict get $pin pin] [dict get $pin kind] [dict get $pin edge]}] \
        [dict get [lindex $pins 0] time] [dict get [lindex $pins end] time]
} -result {{{QZ in fall} {dec_qz/A INV_X1 fall} {dec_qz/Y INV_X1 rise} {dec_g/A2 AOI21_X1 rise} {dec_g/Y AOI21_X1 fall} {dec_sub/A1 AOI21_X1 fall} {dec_sub/Y AOI21_X1 rise} {buf_sub_lo/A BUF_X2 rise} {buf_sub_lo/Y BUF_X2 rise} {sel7/A1 AOI22_X1 rise} {sel7/Y AOI22_X1 fall} {{TN[7]} out fall}} 0.0000 0.6757}

test path-3.2 {the stages are the output pins of the path's cells} -body {
    lmap stage [block::stages [report typ.rpt]] {
        list [dict get $stage instance] [dict get $stage port] [dict get $stage edge]
    }
} -result {{dec_qz Y rise} {dec_g Y fall} {dec_sub Y rise} {buf_sub_lo Y rise} {sel7 Y fall}}

test path-3.3 {the trimmed report reads as the real one} -body {
    expr {[report typ.rpt] eq [block::sta_path [char::read_file [file join $build timing_typ_1p20V_25C.rpt]]]}
} -result 1

test path-3.4 {a report with two paths fails} -body {
    report two_paths.rpt
} -returnCodes error -match glob -result {path: the timing report holds 2 paths, not one}

test path-3.5 {a report without its data arrival time fails} -body {
    report no_arrival.rpt
} -returnCodes error -match glob -result {path: the timing report has no data arrival time}

test path-3.6 {a last pin that disagrees with the arrival fails} -body {
    report late_pin.rpt
} -returnCodes error -match glob -result {path: the path's last pin arrives at 0.6695 ns and the report says 0.6795 ns}

test path-3.7 {a path line without its cell fails} -body {
    report garbled.rpt
} -returnCodes error -match glob -result {path: cannot read the timing report line "*dec_g/A2 AOI21_X1"}

test path-3.8 {a path from a flip-flop's pin fails} -body {
    report instance_start.rpt
} -returnCodes error -match glob -result {path: the timing report's path does not run from an input port to an output port}

test path-3.9 {a min-path report fails} -body {
    report min.rpt
} -returnCodes error -match glob -result {path: the timing report is not of a max path}

test path-3.10 {a pin named like a clock line is read} -body {
    lrange [lmap pin [report clock_named.rpt] {dict get $pin pin}] 0 3
} -result {QZ clock_qz/A clock_qz/Y dec_g/A2}

test path-3.11 {a number that is no number fails} -body {
    report bad_number.rpt
} -returnCodes error -match glob -result {path: the timing report line "*buf_sub_lo/Y (BUF_X2)" holds "0.19.67", which is not a number}

# SPEF
test path-4.1 {a mapped SPEF in pF} -body {
    spef map_pf.spef
} -result {A 0.00125 {Y[1]} 0.0041 inv0_y 0.0027}

test path-4.2 {a mapped SPEF in fF is scaled to pF} -body {
    spef map_ff.spef
} -result {A 0.0035 {Y[1]} 0.0008 inv0_y 0.012}

test path-4.3 {a SPEF without a name map gives its escaped names plain} -body {
    spef no_map.spef
} -result {A 0.0015 {Y[1]} 0.0022}

test path-4.4 {a SPEF without a capacitance unit fails} -body {
    spef no_unit.spef
} -returnCodes error -match glob -result {path: the SPEF has no capacitance unit}

test path-4.5 {a garbled name map line fails} -body {
    spef garbled_map.spef
} -returnCodes error -match glob -result {path: cannot read the SPEF name map line "*2 Y\\\[1\\\] nand0"}

test path-4.6 {a negative total fails} -body {
    spef negative.spef
} -returnCodes error -match glob -result {path: the SPEF gives Y\[1\] the capacitance "-0.0041"}

test path-4.7 {a total with a unit stuck on fails} -body {
    spef unit_total.spef
} -returnCodes error -match glob -result {path: the SPEF gives Y\[1\] the capacitance "0.0041PF"}

test path-4.8 {a net without its total fails} -body {
    spef no_total.spef
} -returnCodes error -match glob -result {path: cannot read the SPEF line "\*D_NET \*2"}

test path-4.9 {a net missing from the name map fails} -body {
    spef unmapped.spef
} -returnCodes error -match glob -result {path: the SPEF's name map has no \*4}

test path-4.10 {a SPEF without a net fails} -body {
    spef no_net.spef
} -returnCodes error -match glob -result {path: the SPEF has no net}

test path-4.11 {the routed SPEF has every signal net, with the worst path's among them} -body {
    set caps [block::spef_caps [char::read_file [file join $build 6_final.spef]]]
    regexp -line {^signal_nets (\d+)$} [char::read_file [file join $build figures.txt]] -> nets
    list [expr {[dict size $caps] == $nets}] [lmap net {QZ qz_n g_n sub CIN TN[7]} {
        expr {[dict exists $caps $net] && [dict get $caps $net] > 0}
    }]
} -result {1 {1 1 1 1 1 1}}

# SENSITISING
test path-5.1 {the vector carries the start's edge through every stage} -body {
    lassign [routed] netlist connections
    set pins [block::sta_path [char::read_file [file join $build timing_typ_1p20V_25C.rpt]]]
    set values [block::sensitise $netlist $pins $connections]
    set start [dict get [lindex $pins 0] pin]
    set nets [list $start]
    foreach stage [block::stages $pins] {
        lappend nets [dict get $connections [dict get $stage instance] [dict get $stage port]]
    }

    set copy $netlist
    block::settle copy $values
    set before [lmap net $nets {level $copy $net}]
    lassign [block::port_bit $netlist $start] port index
    dict set values $port [expr {[dict get $values $port] ^ (1 << $index)}]
    block::settle copy $values
    lmap net $nets old $before {list $net $old [level $copy $net]}
} -result {{QZ 1 0} {qz_n 0 1} {g_n 1 0} {sub 0 1} {CIN 0 1} {{TN[7]} 1 0}}

test path-5.2 {each path file records the vector that sensitising finds} -body {
    lassign [routed] netlist connections
    lmap corner {typ_1p20V_25C slow_1p08V_125C} {
        set pins [block::sta_path [char::read_file [file join $build timing_$corner.rpt]]]
        set values [block::sensitise $netlist $pins $connections]
        regexp -line {^vector \S+ (.*)$} [char::read_file [file join $build path_$corner.txt]] -> recorded
        expr {$recorded eq $values}
    }
} -result {1 1}

test path-5.3 {a path through a C-element fails} -body {
    lassign [routed] netlist connections
    block::sensitise $netlist [report c2_path.rpt] $connections
} -returnCodes error -match glob -result {path: the path runs through the C-element c2_0/A, whose state the bench does not preset}

# QS does not drive dec_g, so no vector makes g_n fall when QS rises.
test path-5.4 {a path that no vector carries fails after every try} -body {
    lassign [routed] netlist connections
    set pins [report unreachable.rpt]
    set calls 0
    trace add execution block::levels_of enter {apply {args {incr ::calls}}}
    try {
        catch {block::sensitise $netlist $pins $connections} message
    } finally {
        trace remove execution block::levels_of enter {apply {args {incr ::calls}}}
    }
    list $message [expr {$calls == 2 * $block::tries}]
} -result [list "path: no vector of $block::tries carries QS through the path" 1]

# DECK
proc typical_deck {caps} {
    lassign [routed] netlist connections
    set pins [block::sta_path [char::read_file [file join $::build timing_typ_1p20V_25C.rpt]]]
    set values [block::sensitise $netlist $pins $connections]
    set sdc [char::read_file [file join $::root block divisor_select16.sdc]]
    lassign [block::connections [char::read_file [file join $::build 6_final.v]]] connections cells
    block::deck typ_1p20V_25C $pins $values $netlist $connections $cells $caps $sdc
}

test path-5.5 {the deck gives every net its wire and starts from the settled levels} -body {
    set caps [block::spef_caps [char::read_file [file join $build 6_final.spef]]]
    set deck [typical_deck $caps]
    list [regexp -all -line {^cw_} $deck] [dict size $caps] \
        [regexp -all -line {^\.nodeset v\(qz_n\)=0\.0$} $deck] \
        [regexp -all -line {^vQZ QZ 0 pwl\(0 1\.2 0\.5n 1\.2 0\.6610n 0\)$} $deck]
} -result {98 98 1 1}

test path-5.6 {a net that the SPEF lacks fails} -body {
    set caps [block::spef_caps [char::read_file [file join $build 6_final.spef]]]
    typical_deck [dict remove $caps sub]
} -returnCodes error -result {path: the SPEF has no net sub}

# NGSPICE LOG
test path-6.1 {the PATH line gives the stage times in ns} -body {
    lmap time [block::simulated [file join $cases good.log] 6] {format %.4f $time}
} -result {0.0850 0.1689 0.2812 0.4772 0.6683 0.6683}

test path-6.2 {a log without a PATH line fails} -body {
    block::simulated [file join $cases no_path.log] 6
} -returnCodes error -match glob -result {path: the ngspice log has no line of 6 stage times}

test path-6.3 {a PATH line of the wrong count fails} -body {
    block::simulated [file join $cases count.log] 6
} -returnCodes error -match glob -result {path: the ngspice log has no line of 6 stage times}

test path-6.4 {a zero stage time fails} -body {
    block::simulated [file join $cases zero.log] 6
} -returnCodes error -match glob -result {path: ngspice gives the stage time "0.00000E+00"}

test path-6.5 {a negative stage time fails} -body {
    block::simulated [file join $cases negative.log] 6
} -returnCodes error -match glob -result {path: ngspice gives the stage time "-1.20000E-11"}

test path-6.6 {an Error line fails} -body {
    block::simulated [file join $cases error.log] 6
} -returnCodes error -match glob -result {path: ngspice: Error on line 41*}

test path-6.7 {a timestep too small fails} -body {
    block::simulated [file join $cases timestep.log] 6
} -returnCodes error -match glob -result {path: ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.53061e-10*}

test path-6.8 {a missing log fails} -body {
    block::simulated [file join $cases none.log] 6
} -returnCodes error -match glob -result {char: cannot read */none.log: no such file}

# AREA AND WIRE LENGTH
# The block's figures against a sum by hand: each logic cell of the source
# netlist at its LEF outline, and the core as that sum over the utilisation
proc block_figures {} {
    set figures [dict create]
    foreach line [split [string trim [char::read_file [file join $::build figures.txt]]] \n] {
        if {[lindex $line 0] eq "cells"} {
            dict set figures cells [lindex $line 1] [lindex $line 2]
        } else {
            dict set figures [lindex $line 0] [lrange $line 1 end]
        }
    }
    return $figures
}

test figures-8.1 {the logic area is the sum of the netlist's cells at their LEF outlines} -body {
    source [file join $root tech pin_access.tcl]
    set text [char::read_file [file join $root block divisor_select16.v]]
    set sum 0.0
    set counts [dict create]
    foreach {- cell} [regexp -all -inline -line {^\s*([A-Z][A-Z0-9_]*)\s+\w+\s*\(} $text] {
        set lef [dict get [pin_access::read_lef [file join $root lef $cell.lef]] $cell]
        set sum [expr {$sum + [dict get $lef width] * [dict get $lef height]}]
        dict incr counts $cell
    }
    set figures [block_figures]
    set placed [dict filter [dict get $figures cells] script {cell count} {expr {$cell ni {TAP FILL1 FILL2 FILL4}}}]
    list [format %.3f $sum] [dict get $figures logic_area_um2] \
        [expr {[lsort -stride 2 $placed] eq [lsort -stride 2 $counts]}]
} -result {481.219 481.219 1}

test figures-8.2 {the core is the logic area over the utilisation} -body {
    set figures [block_figures]
    lassign [dict get $figures core_um] width height
    set core [expr {$width * $height}]
    set hand [expr {[dict get $figures logic_area_um2] / [dict get $figures utilisation_logic]}]
    list [format %.1f $core] [expr {abs($hand / $core - 1) < 0.001}]
} -result {993.5 1}

test figures-8.3 {the routed wire length lies between the pins' half-perimeter and half as much again} -body {
    set figures [block_figures]
    set ratio [expr {[dict get $figures routed_wire_um] / [dict get $figures hpwl_um]}]
    expr {$ratio >= 1.0 && $ratio < 1.5}
} -result 1

test figures-8.4 {the block has an odd number of rows} -body {
    expr {[dict get [block_figures] rows] % 2}
} -result 1

# STREAM
test stream-7.1 {a DEF of two inverters and a tap streams} -body {
    set gds [file join $scratch good.gds]
    list [stream [file join $defs good.def] $gds] [file exists $gds]
} -match glob -result {{stream: */good.gds, 2 cells placed from */build/gds} 1}

test stream-7.2 {the streamed top cell places each cell as the DEF does} -body {
    set gds [file join $scratch placed.gds]
    stream [file join $defs good.def] $gds
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()
print(" ".join(cell.name for cell in top))
for line in sorted("%s %s" % (layout.cell(inst.cell_index).name, inst.trans) for inst in top[0].each_inst()):
    print(line)
} $gds
} -result "two_inverters\nINV_X1 m0 960,5880\nINV_X1 r0 960,0\nTAP r0 2880,0"

test stream-7.3 {a missing DEF fails} -body {
    stream [file join $defs none.def] [file join $scratch none.gds]
} -returnCodes error -match glob -result {stream: no DEF */none.def (exit 1)}

test stream-7.4 {a DEF without a COMPONENTS section fails} -body {
    stream [file join $defs no_components.def] [file join $scratch no_components.gds]
} -returnCodes error -match glob -result {stream: */no_components.def has no COMPONENTS section (exit 1)}

test stream-7.5 {a component count that disagrees fails} -body {
    stream [file join $defs count.def] [file join $scratch count.gds]
} -returnCodes error -match glob -result {stream: */count.def lists 4 components and holds 3 (exit 1)}

test stream-7.6 {a cell without its GDS fails} -body {
    stream [file join $defs nocell.def] [file join $scratch nocell.gds]
} -returnCodes error -match glob -result {stream: no */build/gds/NOCELL.gds for the placed cell NOCELL (exit 1)}

test stream-7.7 {a DEF that fails writes no GDS} -body {
    foreach name {count nocell} {
        catch {stream [file join $defs $name.def] [file join $scratch $name.gds]}
    }
    lmap name {count nocell} {file exists [file join $scratch $name.gds]}
} -result {0 0}

# A GDS whose cell has another name leaves the placed cell without its
# layout, as a GDS written for another cell would
test stream-7.8 {a placed cell that its GDS does not hold fails} -body {
    set cells [file join $scratch renamed]
    file mkdir [file join $cells gds] [file join $cells lef]
    foreach cell {INV_X1 TAP} {
        file copy -force [file join $root build lef $cell.lef] [file join $cells lef]
        file copy -force [file join $root build gds $cell.gds] [file join $cells gds]
    }
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layout.top_cell().name = "INV_X2"
layout.write(sys.argv[1])
} [file join $cells gds INV_X1.gds]
    stream [file join $defs good.def] [file join $scratch renamed.gds] --cells $cells
} -returnCodes error -match glob -result {stream: *INV_X1*(exit 1)}

test stream-7.9 {the cells' folder may be given} -body {
    stream [file join $defs good.def] [file join $scratch given.gds] --cells [file join $root build]
} -match glob -result {stream: *given.gds, 2 cells placed from */build/gds}

cleanupTests
