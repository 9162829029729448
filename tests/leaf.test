package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases leaf]
source [file join $root char char.tcl]
source [file join $root char liberty.tcl]
set scratch [makeDirectory leaf_scratch]

namespace eval leaf {
    variable figures {vm_inv_v vm_nand_v done_after_rail_rise_ps done_after_rail_fall_ps
        droop_margin_mv droop_v hold_margin_mv hold_v}
    variable runs [dict create]  ;# the bench's figures by corner, once run
    variable ramp_ns 0.1         ;# the bench's edges, 0 to 100 %
    variable rail_pf 0.0234      ;# max_capacitance of the result rails
}

# NETLISTS
proc leaf::schematic {cell} {
    set text [char::read_file [file join $::root cells $cell.cdl]]
    regsub -all -line {^M} $text XM
}

# The cell with XT and XF brought out as ports, to hold them from outside
proc leaf::open_cell {text} {
    if {[regsub -line {^\.SUBCKT CSA_CARRY_X1 (.*)$} $text {.SUBCKT CARRY_OPEN \1 XT XF} text] != 1} {
        error "the netlist has no .SUBCKT CSA_CARRY_X1 line"
    }
    return $text
}

# Width and length of one device of a CDL text, in um
proc leaf::size {text device} {
    set lines [regexp -all -inline -line "^$device\\s.*$" $text]
    if {[llength $lines] != 1} {
        error "the netlist has [llength $lines] lines for $device"
    }
    set line [lindex $lines 0]
    foreach key {w l} {
        if {![regexp "\\s$key=(\\S+)u(\\s|$)" $line -> value] || ![string is double -strict $value]} {
            error "$device has no $key in um: $line"
        }
        lappend size $value
    }
    return $size
}

# RUNS
proc leaf::header {corner} {
    list [char::models $corner] ".temp [dict get [char::corner $corner] temp]"
}

# The bench at a corner, run here with the schematic of CSA_CARRY_X1 and
# the extracted NAND4_X1, NOR4_X1 and INV_X1, as the Liberty files that the
# estimates read were made. The corner's vdd comes after the deck's own.
proc leaf::bench {corner} {
    variable runs
    variable figures
    if {[dict exists $runs $corner]} {
        return [dict get $runs $corner]
    }
    set folder [file join $::scratch bench_$corner]
    set parts [list [schematic CSA_CARRY_X1]]
    foreach cell {NAND4_X1 NOR4_X1 INV_X1} {
        lappend parts [char::read_file [file join $::root build extracted $cell.spice]]
    }
    char::write_file [file join $folder cells.spice] [join $parts \n]
    set body [lrange [split [char::read_file [file join $::root benches leaf_carry.sp]] \n] 1 end]
    set body [lsearch -all -inline -regexp -not $body {^\.end\s*$}]
    set deck [join [list "* leaf_carry at $corner" {*}[header $corner] ".include cells.spice" {*}$body \
        ".param vdd=[dict get [char::corner $corner] vdd]" .end] \n]
    set found [figures [char::ngspice $folder $deck] $figures]
    dict set runs $corner $found
    return $found
}

# A deck of this file run in a folder of its own; returns its CHAR line's
# values
proc leaf::run {name corner lines label fields} {
    set folder [file join $::scratch $name]
    set deck [join [list "* $name at $corner" {*}[header $corner] {*}$lines .end] \n]
    dict get [char::measurements [char::ngspice $folder $deck] $label $fields] $label
}

# FIGURES
# Each name's one "name = number" line of a bench log
proc leaf::figures {log names} {
    set text [char::read_file $log]
    set error [char::log_error $text]
    if {$error ne {}} {
        error "$log: $error"
    }
    set found [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
        if {[llength $lines] != 1} {
            error "$log: [llength $lines] lines for $name"
        }
        set value [string trim [lindex [split [lindex $lines 0] =] 1]]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$log: $name is \"[string trim [lindex $lines 0]]\", not one number"
        }
        dict set found $name $value
    }
    return $found
}

proc leaf::least {values} {
    if {![llength $values]} {
        error "no value to pick from"
    }
    tcl::mathfunc::min {*}$values
}

proc leaf::greatest {values} {
    if {![llength $values]} {
        error "no value to pick from"
    }
    tcl::mathfunc::max {*}$values
}

# "agree" where a figure lies within the tolerance of its reference, or
# both with the difference
proc leaf::agree {figure reference tolerance} {
    foreach value [list $figure $reference $tolerance] {
        if {![string is double -strict $value]} {
            error "\"$value\" is not a number"
        }
    }
    # Rounding of the difference may not push a figure at the tolerance past it
    if {abs($figure - $reference) <= $tolerance * (1 + 1e-12)} {
        return agree
    }
    format "%.4g against %.4g, %+.4g off" $figure $reference [expr {$figure - $reference}]
}

# LIBERTY
proc leaf::bracket {axis value what} {
    if {![string is double -strict $value]} {
        error "the $what \"$value\" is not a number"
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "the $what $value lies outside the table's [lindex $axis 0] to [lindex $axis end]"
    }
    set i 0
    while {$i < [llength $axis] - 2 && $value > [lindex $axis $i+1]} {
        incr i
    }
    set low [lindex $axis $i]
    set high [lindex $axis $i+1]
    list $i [expr {($value - $low) / ($high - $low)}]
}

# A table's entry between grid points, linear in slew and in load
proc leaf::lookup {table slew load} {
    lassign [bracket [dict get $table index_1] $slew slew] row u
    lassign [bracket [dict get $table index_2] $load load] column v
    set columns [llength [dict get $table index_2]]
    set values [dict get $table values]
    set at [expr {$row * $columns + $column}]
    set a [lindex $values $at]
    set b [lindex $values [expr {$at + 1}]]
    set c [lindex $values [expr {$at + $columns}]]
    set d [lindex $values [expr {$at + $columns + 1}]]
    expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}
}

proc leaf::arc {library cell pin related {when {}}} {
    set found {}
    foreach timing [dict get [liberty::cell_named $library $cell] pins $pin timings] {
        set given [expr {[dict exists $timing when] ? [dict get $timing when] : {}}]
        if {[dict get $timing related_pin] eq $related && $given eq $when} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] arcs from $related to $pin[expr {$when eq {} ? {} : " when $when"}]"
    }
    lindex $found 0
}

proc leaf::table {arc name} {
    if {![dict exists $arc tables $name]} {
        error "the arc from [dict get $arc related_pin] has no $name"
    }
    dict get $arc tables $name
}

proc leaf::pin_load {library cell pin edge} {
    set attributes [dict get [liberty::cell_named $library $cell] pins $pin]
    if {![dict exists $attributes ${edge}_capacitance]} {
        error "$cell pin $pin has no ${edge}_capacitance"
    }
    dict get $attributes ${edge}_capacitance
}

# DONE after the rail on one edge, in ps: the cell's DONE at the NAND4_X1
# pin and its rail at max_capacitance, then NAND4_X1 at the NOR4_X1 pin and
# NOR4_X1 at the INV_X1 pin, each driven by the slew of the stage before
proc leaf::done_estimate {carry parts edge rail related when input} {
    variable rail_pf
    set other [dict get {rise fall fall rise} $edge]
    set rail_delay [lookup [table [arc $carry CSA_CARRY_X1 $rail $related $when] cell_$edge] $input $rail_pf]
    set done [arc $carry CSA_CARRY_X1 DONE $related $when]
    set load [pin_load $parts NAND4_X1 A $edge]
    set delay [lookup [table $done cell_$edge] $input $load]
    set slew [lookup [table $done ${edge}_transition] $input $load]
    foreach {cell next out} [list NAND4_X1 NOR4_X1 $other NOR4_X1 INV_X1 $edge] {
        set stage [arc $parts $cell Y A]
        set load [pin_load $parts $next A $out]
        set delay [expr {$delay + [lookup [table $stage cell_$out] $slew $load]}]
        set slew [lookup [table $stage ${out}_transition] $slew $load]
    }
    expr {1000 * ($delay - $rail_delay)}
}

# READING FIGURES
proc good_log {args} {
    set lines {}
    foreach {name value} [dict merge {vm_inv_v 0.6094 vm_nand_v 0.6767 done_after_rail_rise_ps 93.9
        done_after_rail_fall_ps 34.8 droop_margin_mv 311.0 droop_v 0.9876 hold_margin_mv 609.4
        hold_v 4.33e-05} $args] {
        lappend lines "$name = $value"
    }
    join $lines \n
}

test leaf-1.1 {each figure of a good log is read} -body {
    dict get [leaf::figures [makeFile [good_log] good.log $scratch] $leaf::figures] droop_v
} -result 0.9876

test leaf-1.2 {a missing log fails} -body {
    leaf::figures [file join $scratch none.log] $leaf::figures
} -returnCodes error -match glob -result {*none.log: no such file}

test leaf-1.3 {a log without one figure fails} -body {
    set text [regsub -line {^hold_v = .*$} [good_log] {}]
    leaf::figures [makeFile $text missing.log $scratch] $leaf::figures
} -returnCodes error -match glob -result {*0 lines for hold_v}

test leaf-1.4 {a figure printed twice fails} -body {
    leaf::figures [makeFile "[good_log]\ndroop_v = 0.99" twice.log $scratch] $leaf::figures
} -returnCodes error -match glob -result {*2 lines for droop_v}

test leaf-1.5 {a garbled figure fails} -body {
    leaf::figures [makeFile [good_log droop_v 0.98.76] garbled.log $scratch] $leaf::figures
} -returnCodes error -match glob -result {*droop_v is "droop_v = 0.98.76", not one number}

test leaf-1.6 {a nan fails} -body {
    leaf::figures [makeFile [good_log hold_v nan] nan.log $scratch] $leaf::figures
} -returnCodes error -match glob -result {*hold_v is "hold_v = nan", not one number}

test leaf-1.7 {a figure with more after it fails} -body {
    leaf::figures [makeFile [good_log vm_inv_v {6.09e-01 at= 1.2e-09}] more.log $scratch] $leaf::figures
} -returnCodes error -match glob -result {*vm_inv_v is "vm_inv_v = 6.09e-01 at= 1.2e-09", not one number}

test leaf-1.8 {a failed measure fails the log} -body {
    leaf::figures [makeFile "[good_log]\n meas tran high_f max v(xdut_f.xt) from=1.31e-08 to=1e-04 failed!" \
        failed.log $scratch] $leaf::figures
} -returnCodes error -match glob -result {*high_f max*failed!}

test leaf-1.9 {an ngspice error fails the log} -body {
    leaf::figures [makeFile "[good_log]\nError: RHS \"(high_f + high_t) / 2\" invalid" error.log $scratch] $leaf::figures
} -returnCodes error -match glob -result {*Error: RHS*}

# PICKS AND TOLERANCES
test leaf-2.1 {the least of unequal values, either order} -body {
    list [leaf::least {93.9 104.2}] [leaf::least {104.2 93.9}]
} -result {93.9 93.9}

test leaf-2.2 {the greatest of unequal values, either order} -body {
    list [leaf::greatest {4.3e-05 7.1e-05}] [leaf::greatest {7.1e-05 4.3e-05}]
} -result {7.1e-05 7.1e-05}

test leaf-2.3 {no value to pick from fails} -body {
    leaf::least {}
} -returnCodes error -result {no value to pick from}

test leaf-2.4 {a figure at the tolerance agrees, one just past it does not, either side} -body {
    list [leaf::agree 0.612 0.609 0.003] [leaf::agree 0.606 0.609 0.003] \
        [leaf::agree 0.6121 0.609 0.003] [leaf::agree 0.6059 0.609 0.003]
} -result {agree agree {0.6121 against 0.609, +0.0031 off} {0.6059 against 0.609, -0.0031 off}}

test leaf-2.5 {a garbled figure fails the comparison} -body {
    leaf::agree 0.6x 0.609 0.003
} -returnCodes error -result {"0.6x" is not a number}

# TABLE LOOKUP
proc small_table {} {
    dict create index_1 {0.04 0.0966 0.174} index_2 {0.001 0.004 0.01} \
        values {1 2 4 3 6 10 5 8 20}
}

test leaf-3.1 {a grid point gives its entry} -body {
    leaf::lookup [small_table] 0.0966 0.004
} -result 6.0

# A quarter of the way from 0.04 to 0.0966 and a third from 0.004 to 0.01:
# rows 2 + (4 - 2) / 3 = 2.667 and 6 + (10 - 6) / 3 = 7.333, then
# 2.667 + (7.333 - 2.667) / 4 = 3.833
test leaf-3.2 {between grid points the entry is linear in slew and load} -body {
    format %.4f [leaf::lookup [small_table] 0.05415 0.006]
} -result 3.8333

test leaf-3.3 {the corners of the grid are inside} -body {
    list [leaf::lookup [small_table] 0.04 0.001] [leaf::lookup [small_table] 0.174 0.01]
} -result {1.0 20.0}

test leaf-3.4 {a slew just under the least fails} -body {
    leaf::lookup [small_table] 0.0399 0.004
} -returnCodes error -result {the slew 0.0399 lies outside the table's 0.04 to 0.174}

test leaf-3.5 {a slew just past the greatest fails} -body {
    leaf::lookup [small_table] 0.1741 0.004
} -returnCodes error -result {the slew 0.1741 lies outside the table's 0.04 to 0.174}

test leaf-3.6 {a load just under the least fails} -body {
    leaf::lookup [small_table] 0.0966 0.00099
} -returnCodes error -result {the load 0.00099 lies outside the table's 0.001 to 0.01}

test leaf-3.7 {a load just past the greatest fails} -body {
    leaf::lookup [small_table] 0.0966 0.01001
} -returnCodes error -result {the load 0.01001 lies outside the table's 0.001 to 0.01}

test leaf-3.8 {a garbled slew fails} -body {
    leaf::lookup [small_table] 0.0966ns 0.004
} -returnCodes error -result {the slew "0.0966ns" is not a number}

test leaf-3.9 {an arc that the cell lacks fails} -body {
    leaf::arc [liberty::read [file join $cases carry_arcs_typ.lib]] CSA_CARRY_X1 Y_T D_F
} -returnCodes error -result {CSA_CARRY_X1 has 0 arcs from D_F to Y_T}

test leaf-3.10 {the arcs from PC_N to DONE are told apart by when} -body {
    set library [liberty::read [file join $cases carry_arcs_typ.lib]]
    list [leaf::lookup [leaf::table [leaf::arc $library CSA_CARRY_X1 DONE PC_N Y_T] cell_fall] 0.04 0.001] \
        [leaf::lookup [leaf::table [leaf::arc $library CSA_CARRY_X1 DONE PC_N Y_F] cell_fall] 0.04 0.001]
} -result {0.13322 0.14018}

test leaf-3.11 {an output pin without a capacitance fails} -body {
    leaf::pin_load [liberty::read [file join $cases carry_arcs_typ.lib]] CSA_CARRY_X1 Y_T rise
} -returnCodes error -result {CSA_CARRY_X1 pin Y_T has no rise_capacitance}

test leaf-3.12 {an arc without the table for the edge fails} -body {
    leaf::table [leaf::arc [liberty::read [file join $cases carry_arcs_typ.lib]] CSA_CARRY_X1 Y_T D_T] cell_fall
} -returnCodes error -result {the arc from D_T has no cell_fall}

# STAND-IN SIZES
test leaf-4.1 {the output inverter's sizes come from the netlist} -body {
    set text [leaf::schematic CSA_CARRY_X1]
    list [leaf::size $text XMN16] [leaf::size $text XMP4]
} -result {{0.68 0.13} {1.10 0.13}}

test leaf-4.2 {a device missing from the netlist fails} -body {
    leaf::size [leaf::schematic CSA_CARRY_X1] XMN99
} -returnCodes error -result {the netlist has 0 lines for XMN99}

test leaf-4.3 {a garbled width fails} -body {
    leaf::size "XMN16 Y_T XT VSS VSS sg13_lv_nmos w=0.6.8u l=0.13u" XMN16
} -returnCodes error -match glob -result {XMN16 has no w in um: *}

test leaf-4.4 {the opened cell brings out XT and XF} -body {
    regexp -inline -line {^\.SUBCKT.*$} [leaf::open_cell [leaf::schematic CSA_CARRY_X1]]
} -result {{.SUBCKT CARRY_OPEN S_T S_F C_T C_F D_T D_F PC_N Y_T Y_F DONE VDD VSS XT XF}}

test leaf-4.5 {a netlist without the cell fails to open} -body {
    leaf::open_cell [leaf::schematic NAND4_X1]
} -returnCodes error -result {the netlist has no .SUBCKT CSA_CARRY_X1 line}

test leaf-4.6 {a cell without a netlist fails} -body {
    leaf::schematic NOKIT_CARRY
} -returnCodes error -match glob -result {*NOKIT_CARRY.cdl: no such file}

# SWITCHING POINTS
# The bench finds them by a DC sweep. Here the stand-ins, built from the
# cell's own netlist, take a 1 us ramp, and the input is read where the
# output crosses it. The NAND2's output lags enough to put its crossing
# 0.3 mV late; a 100 ns ramp puts it 3 mV late.
proc ramp_points {corner} {
    set text [leaf::schematic CSA_CARRY_X1]
    set vdd [dict get [char::corner $corner] vdd]
    set lines [list "vvdd vdd 0 $vdd" "vin in 0 pwl(0 0 1u $vdd)"]
    foreach {device nodes model} {
        XMN16 {inv in 0 0} sg13_lv_nmos  XMP4 {inv in vdd vdd} sg13_lv_pmos
        XMN18 {nand in mid 0} sg13_lv_nmos  XMN19 {mid in 0 0} sg13_lv_nmos
        XMP6 {nand in vdd vdd} sg13_lv_pmos  XMP7 {nand in vdd vdd} sg13_lv_pmos
    } {
        lassign [leaf::size $text $device] width length
        lappend lines "x$device $nodes $model w=${width}u l=${length}u ng=1 m=1"
    }
    lappend lines .control "set num_threads=1" "tran 100p 1u 0 1n" \
        "meas tran inv find v(in) when v(inv)=v(in)" "meas tran nand find v(in) when v(nand)=v(in)" \
        {echo "CHAR vm inv=$&inv nand=$&nand"} .endc
    leaf::run ramp_$corner $corner $lines vm {inv nand}
}

test leaf-5.1 {the switching points of the ramp are the bench's within 1 mV} -body {
    set ramp [ramp_points typ_1p20V_25C]
    set bench [leaf::bench typ_1p20V_25C]
    list [leaf::agree [dict get $bench vm_inv_v] [dict get $ramp inv] 0.001] \
        [leaf::agree [dict get $bench vm_nand_v] [dict get $ramp nand] 0.001]
} -result {agree agree}

# DONE AFTER THE RAIL
# The tables of the parts put together, at the typical corner. The bench
# here runs the cell's schematic, so its own arcs come from the schematic's
# tables in tests/cases/dynamic/carry_typ.lib, not from the committed
# Liberty of the extracted cell. The bench's edges are 0.1 ns ramps, 0.06 ns
# from 20 to 80 %. Each table, made with straight ramps into a fixed load,
# misses the chain's real edges and gate loads by a few percent, and on the
# rise DONE, NAND4_X1 and NOR4_X1 all come out 5 to 8 ps slow. Those errors
# add up on a figure that is the small difference of about 750 ps of
# delays, so the estimate holds to 30 %: the rise reads 86 ps against 109.
# A figure off by a factor of 2, or the other edge's, still fails.
proc done_estimates {edge} {
    global root cases
    set carry [liberty::read [file join $root tests cases dynamic carry_typ.lib]]
    set parts [liberty::read [file join $root lib stageslice_typ_1p20V_25C.lib]]
    set slew [expr {0.6 * $leaf::ramp_ns}]
    set estimates {}
    foreach rail {Y_T Y_F} related {D_T D_F} {
        if {$edge eq "rise"} {
            lappend estimates [leaf::done_estimate $carry $parts rise $rail $related {} $slew]
        } else {
            lappend estimates [leaf::done_estimate $carry $parts fall $rail PC_N {} $slew]
        }
    }
    return $estimates
}

test leaf-6.1 {DONE after the rising rail is the tables' estimate within 30 %} -body {
    set estimate [leaf::least [done_estimates rise]]
    set figure [dict get [leaf::bench typ_1p20V_25C] done_after_rail_rise_ps]
    leaf::agree $figure $estimate [expr {0.3 * $estimate}]
} -result agree

test leaf-6.2 {DONE after the falling rail is the tables' estimate within 30 %} -body {
    set estimate [leaf::least [done_estimates fall]]
    set figure [dict get [leaf::bench typ_1p20V_25C] done_after_rail_fall_ps]
    leaf::agree $figure $estimate [expr {0.3 * $estimate}]
} -result agree

# CHARGE SHARING
# XF of the bench's XF case at the typical corner, as Q / (C + g T / 2):
# - Q, the charge that M1, M0 and D0 take from XF as word two's S and C
#   pairs arrive, read with XF held at VDD by a source through the same
#   ring, over T, twice the operand edge, in which they fill;
# - C, the node's capacitance, from an AC run with the tree off and XT held;
# - g, the keeper's conductance at 0.1 V from an operating point: working
#   at about half the droop for T, it adds g T / 2 to C.
# The inner nodes' capacitance times their rise, over C, gives a droop
# far too deep: the rising gates couple most of that charge in, and Q
# counts only what XF gives. 20 % covers the keeper's rough share.
proc droop_estimate {} {
    set corner typ_1p20V_25C
    set vdd [dict get [char::corner $corner] vdd]
    set text [leaf::schematic CSA_CARRY_X1]
    lassign [leaf::size $text XMP3] width length
    set window [expr {2 * $leaf::ramp_ns}]
    char::write_file [file join $::scratch droop open.spice] [leaf::open_cell $text]
    set lines [list ".include open.spice" ".param vdd=$vdd tr=${leaf::ramp_ns}n" "vvdd vdd 0 $vdd" \
        "vpc pc_n 0 pwl(0 0 1n 0 {1n+tr} $vdd 6n $vdd {6n+tr} 0 8n 0 {8n+tr} $vdd)" \
        "vboth both 0 pwl(0 0 2n 0 {2n+tr} $vdd 5n $vdd {5n+tr} 0 9n 0 {9n+tr} $vdd)" \
        "vearly1 early1 0 pwl(0 0 2n 0 {2n+tr} $vdd 5n $vdd {5n+tr} 0)" \
        "vlate1 late1 0 pwl(0 0 3n 0 {3n+tr} $vdd 5n $vdd {5n+tr} 0)" \
        "vearly2 early2 0 pwl(0 0 9n 0 {9n+tr} $vdd)" \
        "xheld 0 both early2 early1 0 late1 pc_n yt yf done vdd 0 xt xf CARRY_OPEN" \
        "vheld xf 0 pwl(0 $vdd 3n $vdd {3n+tr} 0 6n 0 {6n+3*tr} $vdd)" \
        "cyt yt 0 ${leaf::rail_pf}p" "cyf yf 0 ${leaf::rail_pf}p" \
        "xalone 0 0 0 0 0 0 vdd yta yfa donea vdd 0 xta xfa CARRY_OPEN" \
        "vxta xta 0 $vdd" "vxfa xfa 0 dc $vdd ac 1" \
        "cyta yta 0 ${leaf::rail_pf}p" "cyfa yfa 0 ${leaf::rail_pf}p" \
        "xkeeper drain 0 vdd vdd sg13_lv_pmos w=${width}u l=${length}u ng=1 m=1" \
        "vdrain drain 0 [expr {$vdd - 0.1}]" \
        .control "set num_threads=1" op "let conductance = i(vdrain) / 0.1" {set conductance = "$&conductance"} \
        "ac lin 1 100meg 100meg" "let capacitance = -imag(i(vxfa)) / (2 * pi * 100e6)" {set capacitance = "$&capacitance"} \
        "tran 1p 9.3n 0 5p" "meas tran drawn integ i(vheld) from=9n to=[expr {9 + $window}]n" \
        {echo "CHAR droop charge=$&drawn capacitance=$capacitance conductance=$conductance"} .endc]
    set found [leaf::run droop $corner $lines droop {charge capacitance conductance}]
    dict with found {}
    expr {-$charge / ($capacitance + $conductance * $window * 1e-9 / 2)}
}

test leaf-7.1 {the droop under the precharge level is the charge-sharing estimate within 20 %} -body {
    set estimate [droop_estimate]
    set droop [expr {[dict get [char::corner typ_1p20V_25C] vdd] - [dict get [leaf::bench typ_1p20V_25C] droop_v]}]
    leaf::agree $droop $estimate [expr {0.2 * $estimate}]
} -result agree

test leaf-7.2 {the droop margin is the droop's lowest level less the higher switching point} -body {
    set bench [leaf::bench typ_1p20V_25C]
    set margin [expr {1000 * ([dict get $bench droop_v] - [leaf::greatest [list [dict get $bench vm_inv_v] [dict get $bench vm_nand_v]]])}]
    leaf::agree [dict get $bench droop_margin_mv] $margin 0.01
} -result agree

# HOLD
# A fallen node settles where the hold device and the foot carry the
# leakage of the PMOS devices off it, a few uV at the slow corner. An
# operating point of each held state gives that level, which the bench's
# highest level over 100 us must meet within 25 %, as close as its steps
# allow this near the solver's 1 uV voltage tolerance.
proc held_levels {} {
    global held
    if {[info exists held]} {
        return $held
    }
    set corner slow_1p08V_125C
    set vdd [dict get [char::corner $corner] vdd]
    set path [file join $::scratch hold carry.spice]
    char::write_file $path [leaf::schematic CSA_CARRY_X1]
    set lines [list ".include carry.spice" "vvdd vdd 0 $vdd" \
        "xlow_t 0 0 0 0 0 0 vdd yt_t yf_t done_t vdd 0 CSA_CARRY_X1" \
        "xlow_f 0 0 0 0 0 0 vdd yt_f yf_f done_f vdd 0 CSA_CARRY_X1" \
        ".nodeset v(xlow_t.xt)=0 v(yt_t)=$vdd v(xlow_t.xf)=$vdd v(yf_t)=0" \
        ".nodeset v(xlow_f.xf)=0 v(yf_f)=$vdd v(xlow_f.xt)=$vdd v(yt_f)=0" \
        .control "set num_threads=1" op "let low_t = v(xlow_t.xt)" "let low_f = v(xlow_f.xf)" \
        "let high_t = v(xlow_t.xf)" "let high_f = v(xlow_f.xt)" \
        {echo "CHAR hold xt=$&low_t xf=$&low_f xf_high=$&high_t xt_high=$&high_f"} .endc]
    set held [leaf::run hold $corner $lines hold {xt xf xf_high xt_high}]
}

test leaf-8.1 {each held state stays in place at the operating point} -body {
    set levels [held_levels]
    expr {[dict get $levels xt] < 0.01 && [dict get $levels xf] < 0.01 &&
          [dict get $levels xt_high] > 1.0 && [dict get $levels xf_high] > 1.0}
} -result 1

test leaf-8.2 {the bench's highest fallen level is the operating point's within 25 %} -body {
    set levels [held_levels]
    set level [leaf::greatest [list [dict get $levels xt] [dict get $levels xf]]]
    set figure [dict get [leaf::bench slow_1p08V_125C] hold_v]
    leaf::agree $figure $level [expr {0.25 * $level}]
} -result agree

test leaf-8.3 {the hold margin is the lower switching point less the highest level} -body {
    set bench [leaf::bench slow_1p08V_125C]
    set margin [expr {1000 * ([leaf::least [list [dict get $bench vm_inv_v] [dict get $bench vm_nand_v]]] - [dict get $bench hold_v])}]
    leaf::agree [dict get $bench hold_margin_mv] $margin 0.01
} -result agree

# PRECHARGE AFTER EVALUATION
# The macro lets a stage precharge only after the next stage has evaluated,
# well after its own tree has discharged. Here PC_N falls 3 ns after its
# rise on the extracted cell, one deck for each word with every pair valid
# from the operating point, and each arc takes its slowest word.
namespace eval leaf {
    variable words {TTT TTF TFT TFF FTT FTF FFT FFF}
    variable settle_ns 3.0        ;# from the end of PC_N's rise to its fall
}

proc leaf::precharge_run {corner word slew load} {
    variable settle_ns
    set vdd [dict get [char::corner $corner] vdd]
    set half [expr {$vdd / 2}]
    set share [char::slew_share]
    set rise_end [expr {0.05 + 0.0186 / $share}]
    set fall_start [expr {$rise_end + $settle_ns}]
    set fall_end [expr {$fall_start + $slew / $share}]
    set high [expr {[regexp -all T $word] >= 2 ? "y_t" : "y_f"}]
    set netlist [file join $::root build extracted CSA_CARRY_X1.spice]
    set lines [list ".include \"$netlist\"" "vvdd vdd 0 $vdd" \
        "xdut s_t s_f c_t c_f d_t d_f pc_n y_t y_f done vdd 0 CSA_CARRY_X1" \
        "vpc pc_n 0 pwl(0 0 0.05n 0 ${rise_end}n $vdd ${fall_start}n $vdd ${fall_end}n 0)"]
    foreach pair {s c d} letter [split $word {}] {
        lappend lines "v${pair}_t ${pair}_t 0 [expr {$letter eq "T" ? $vdd : 0}]" \
            "v${pair}_f ${pair}_f 0 [expr {$letter eq "F" ? $vdd : 0}]"
    }
    foreach pin {y_t y_f done} {
        lappend lines "c$pin $pin 0 ${load}p"
    }
    lappend lines .control "set num_threads=1" "tran 1p [expr {$fall_end + 1.0}]n" \
        "meas tran tin when v(pc_n)=$half fall=1" \
        "meas tran rail_level find v($high) at=${fall_start}n" "meas tran done_level find v(done) at=${fall_start}n" \
        "meas tran rail when v($high)=$half fall=1" "meas tran done when v(done)=$half fall=1" \
        {echo "CHAR run tin=$&tin rail_level=$&rail_level done_level=$&done_level rail=$&rail done=$&done"} .endc
    set found [run precharge_${corner}_$word $corner $lines run {tin rail_level done_level rail done}]
    risen $word $found $vdd
    dict create [string toupper $high] [expr {1e9 * ([dict get $found rail] - [dict get $found tin])}] \
        DONE [expr {1e9 * ([dict get $found done] - [dict get $found tin])}]
}

# The rail and DONE must be within 1 % of VDD as PC_N falls
proc leaf::risen {word found vdd} {
    foreach level {rail_level done_level} {
        if {[dict get $found $level] < 0.99 * $vdd} {
            error "$word: [string map {_level {}} $level] at [dict get $found $level] V as PC_N falls, not yet high"
        }
    }
}

# Each output's slowest fall over the words, in ns
proc leaf::precharge_delays {corner slew load} {
    variable words
    set delays [dict create]
    foreach word $words {
        dict for {pin delay} [precharge_run $corner $word $slew $load] {
            dict lappend delays $pin $delay
        }
    }
    dict map {pin values} $delays {greatest $values}
}

# The bar of a table entry, in ns: 5 % of it or 2 ps, whichever is more
proc leaf::table_bar {entry} {
    if {![string is double -strict $entry]} {
        error "the table entry \"$entry\" is not a number"
    }
    expr {max(0.05 * $entry, 0.002)}
}

proc precharge_figures {} {
    global precharge
    if {![info exists precharge]} {
        set precharge [leaf::precharge_delays slow_1p08V_125C 0.0186 0.001]
    }
    return $precharge
}

# Each rail's and DONE's figure against its PC_N fall table at 18.6 ps
# and 1 fF
proc precharge_against {path} {
    set library [liberty::read $path]
    set result {}
    foreach pin {Y_T Y_F DONE} {
        set entry [leaf::lookup [leaf::table [leaf::arc $library CSA_CARRY_X1 $pin PC_N] cell_fall] 0.0186 0.001]
        lappend result [leaf::agree [dict get [precharge_figures] $pin] $entry [leaf::table_bar $entry]]
    }
    return $result
}

test leaf-9.1 {the bar is 5 % of the entry above 40 ps and 2 ps below} -body {
    lmap entry {0.3 0.0401 0.04 0.0399 0.01} {format %.6f [leaf::table_bar $entry]}
} -result {0.015000 0.002005 0.002000 0.002000 0.002000}

test leaf-9.2 {an entry just past its bar misses, one at it agrees, either side} -body {
    set bar [leaf::table_bar 0.3]
    list [leaf::agree 0.315 0.3 $bar] [leaf::agree 0.285 0.3 $bar] \
        [leaf::agree 0.3151 0.3 $bar] [leaf::agree 0.2849 0.3 $bar]
} -result {agree agree {0.3151 against 0.3, +0.0151 off} {0.2849 against 0.3, -0.0151 off}}

test leaf-9.3 {a garbled table entry fails} -body {
    leaf::table_bar 0.29o
} -returnCodes error -result {the table entry "0.29o" is not a number}

test leaf-9.4 {a rail just over 1 % short of VDD as PC_N falls fails the word, one just within passes} -body {
    list [catch {leaf::risen TTT {rail_level 1.0691 done_level 1.08} 1.08} message] $message \
        [catch {leaf::risen TTT {rail_level 1.0693 done_level 1.0693} 1.08}]
} -result {1 {TTT: rail at 1.0691 V as PC_N falls, not yet high} 0}

test leaf-9.5 {DONE short of VDD as PC_N falls fails the word} -body {
    leaf::risen FFF {rail_level 1.08 done_level 0.6} 1.08
} -returnCodes error -result {FFF: done at 0.6 V as PC_N falls, not yet high}

test leaf-9.6 {the slow Liberty's precharge arcs at 18.6 ps and 1 fF are the settled cell's within 5 % or 2 ps} -body {
    precharge_against [file join $root lib stageslice_slow_1p08V_125C.lib]
} -result {agree agree agree}

test leaf-9.7 {the tables taken while the tree was still discharging miss the settled cell} -body {
    lmap verdict [precharge_against [file join $cases precharge_early_slow.lib]] {expr {$verdict ne "agree"}}
} -result {1 1 1}

removeDirectory leaf_scratch
cleanupTests
