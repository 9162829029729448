# Rows, area, cell count and wire length of the routed block.
# Run from the project's root: openroad -exit -no_init block/figures.tcl

set out build/block
read_db $out/6_final.odb

set block [ord::get_db_block]
set unit  [$block getDbUnitsPerMicron]
set core  [$block getCoreArea]
set die   [$block getDieArea]
proc microns {value} {
    format %.3f [expr {double($value) / $::unit}]
}

# CELLS
set physical {TAP FILL1 FILL2 FILL4}
set counts [dict create]
set areas  [dict create logic 0 TAP 0 fill 0]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name   [$master getName]
    set area   [expr {double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
    dict incr counts $name
    if {$name eq "TAP"} {
        dict set areas TAP [expr {[dict get $areas TAP] + $area}]
    } elseif {$name in $physical} {
        dict set areas fill [expr {[dict get $areas fill] + $area}]
    } else {
        dict set areas logic [expr {[dict get $areas logic] + $area}]
    }
}
set core_area [expr {double([$core dx]) * [$core dy] / $unit / $unit}]

# WIRES
# Routed length from the router's own figures, and the half-perimeter of
# each net's pins as a second figure to set beside it
report_wire_length -net * -detailed_route -file $out/wire_length.csv
set routed 0.0
set handle [open $out/wire_length.csv]
gets $handle
while {[gets $handle line] >= 0} {
    if {![regexp {^drt:\s+(\S+)\s+([0-9.]+)\s+(\d+)\s*$} $line -> net length pins]} {
        error "figures: cannot read the wire length line \"$line\""
    }
    set routed [expr {$routed + $length}]
}
close $handle

set hpwl 0.0
set nets 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set xs {}
    set ys {}
    foreach iterm [$net getITerms] {
        lassign [$iterm getAvgXY] found x y
        if {!$found} {
            error "figures: [[$iterm getInst] getName]/[[$iterm getMTerm] getName] has no shape"
        }
        lappend xs $x
        lappend ys $y
    }
    foreach bterm [$net getBTerms] {
        set box [$bterm getBBox]
        lappend xs [expr {([$box xMin] + [$box xMax]) / 2}]
        lappend ys [expr {([$box yMin] + [$box yMax]) / 2}]
    }
    if {[llength $xs] < 2} continue
    incr nets
    set hpwl [expr {$hpwl + ([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]
                             + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) / double($unit)}]
}

# REPORT
set lines {}
lappend lines "rows [llength [$block getRows]]" \
    "core_um [microns [$core dx]] [microns [$core dy]]" \
    "die_um [microns [$die dx]] [microns [$die dy]]" \
    [format "core_area_um2 %.3f" $core_area] \
    [format "logic_area_um2 %.3f" [dict get $areas logic]] \
    [format "tap_area_um2 %.3f" [dict get $areas TAP]] \
    [format "fill_area_um2 %.3f" [dict get $areas fill]] \
    [format "utilisation_logic %.4f" [expr {[dict get $areas logic] / $core_area}]] \
    [format "utilisation_with_taps %.4f" [expr {([dict get $areas logic] + [dict get $areas TAP]) / $core_area}]] \
    [format "routed_wire_um %.1f" $routed] \
    [format "hpwl_um %.1f" $hpwl] \
    "signal_nets $nets"
foreach name [lsort [dict keys $counts]] {
    lappend lines "cells $name [dict get $counts $name]"
}
set handle [open $out/figures.txt w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
