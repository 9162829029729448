package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
source [file join $root char datasheet.tcl]
set scratch [makeDirectory datasheet_scratch]

# Writes the datasheets of the named cells from the small libraries into a
# fresh folder and returns it; options replace the small ones
proc sheets {cells args} {
    set out [file join $::scratch out]
    file delete -force $out
    set options [dict merge [dict create -typical [file join $::cases typ.lib] \
        -slow [file join $::cases slow.lib] -kit [file join $::cases kit.lib] -out $out] $args]
    char::datasheet_main [concat $options $cells]
    return $out
}

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc row {text pattern} {
    regexp -inline -line "^$pattern.*$" $text
}

# MISSING AND GARBLED INPUT
test datasheet-1.1 {a missing Liberty file fails} -body {
    sheets INV_X1 -slow [file join $cases none.lib]
} -returnCodes error -match glob -result {*cannot read*none.lib: no such file}

test datasheet-1.2 {a cell missing from the Liberty fails} -body {
    sheets BUF_X2
} -returnCodes error -match glob -result {*small_typ has no cell BUF_X2}

test datasheet-1.3 {a garbled table fails} -body {
    sheets INV_X1 -typical [file join $cases garbled.lib]
} -returnCodes error -match glob -result {*cell_rise from A holds 5 values in 3 rows for a 3 x 2 grid}

test datasheet-1.4 {a kit cell missing from the kit-cell library fails} -body {
    sheets INV_X1 -kit [file join $cases kit_other.lib]
} -returnCodes error -match glob -result {*small_kit has no cell sg13g2_inv_1}

test datasheet-1.5 {a missing kit-cell library fails} -body {
    sheets INV_X1 -kit [file join $scratch kitref none.lib]
} -returnCodes error -match glob -result {*no such file}

test datasheet-1.6 {nothing is written when a cell fails} -body {
    catch {sheets {INV_X1 BUF_X2}}
    file exists [file join $scratch out]
} -result 0

test datasheet-1.7 {a statetable row that cannot be read fails} -body {
    char::statetable_next {inputs {A B} node IQ rows {{L L : L}}} {A 0 B 0} C2_X1
} -returnCodes error -match glob -result {*row "L L : L" that cannot be read}

# HAND FIGURES
# INV_X1 at the point: 120 and 100 ps against the kit's 130 and 110 ps,
# area 4.2336 against 5.4432 um2. Ratios: area 0.778; rise 0.923 and area
# times delay 508.0 / 707.6 = 0.718; fall 0.909 and 423.4 / 598.8 = 0.707.
test datasheet-2.1 {the kit comparison gives the hand ratios, rise then fall} -body {
    set text [text_of [file join [sheets INV_X1] datasheets INV_X1.rst]]
    list [row $text area] [row $text {A to Y, output rise}] [row $text {A to Y, output fall}]
} -result [list \
    [list {area                 um\ :sup:`2`  4.234   5.443         0.78}] \
    [list {A to Y, output rise  delay (ps)    120.0   130.0         0.92   0.72}] \
    [list {A to Y, output fall  delay (ps)    100.0   110.0         0.91   0.71}]]

test datasheet-2.2 {delay, slew and energy come from each corner's tables} -body {
    set text [text_of [file join [sheets INV_X1] datasheets INV_X1.rst]]
    list [row $text {A to Y  output rise  typ}] [row $text {A to Y  output fall  slow}]
} -result [list \
    [list {A to Y  output rise  typ_1p20V_25C    120.0       110.0      5.00}] \
    [list {A to Y  output fall  slow_1p08V_125C  150.0       90.0       1.00}]]

test datasheet-2.3 {pin capacitance is in fF at both corners} -body {
    row [text_of [file join [sheets INV_X1] datasheets INV_X1.rst]] {A    input}
} -result {{A    input      2.400                            2.300}}

test datasheet-2.4 {the library row gives the slowest arc and its ratios} -body {
    row [text_of [file join [sheets INV_X1] library.rst]] INV_X1
} -match regexp -result {INV_X1 +4\.234 +A to Y, output rise +120\.0 +180\.0 +50\.0 +200\.0 +sg13g2_inv_1 +0\.78 +0\.92 +0\.72}

test datasheet-2.5 {the C-element's truth table holds where the inputs differ} -body {
    char::truth_rows [liberty::cell_named [liberty::read [file join $cases typ.lib]] C2_X1] C2_X1
} -result {{0 0 0} {0 1 holds} {1 0 holds} {1 1 1}}

test datasheet-2.6 {a cell with no kit like cell has no kit section} -body {
    set text [text_of [file join [sheets C2_X1] datasheets C2_X1.rst]]
    list [regexp {Beside} $text] [file exists [file join $scratch out datasheets C2_X1.svg]]
} -result {0 0}

# WORST ARC
proc arcs_of {pairs} {
    lmap {related rise fall} $pairs {
        dict create related $related output Y when {} edges {rise fall} cell_rise $rise cell_fall $fall
    }
}

test datasheet-3.1 {the slowest arc is the greatest delay} -body {
    dict get [char::slowest_arc [arcs_of {A 10 30 B 20 25}]] related
} -result A

test datasheet-3.2 {the same arcs in the other order} -body {
    dict get [char::slowest_arc [arcs_of {B 20 25 A 10 30}]] related
} -result A

test datasheet-3.3 {the slower edge of one arc is picked} -body {
    dict get [char::slowest_arc [arcs_of {A 31 30}]] edge
} -result rise

test datasheet-3.4 {no arc gives no slowest arc} -body {
    char::slowest_arc {}
} -result {}

# SECOND SIMULATION OF THE KIT FIGURES
# One ngspice run of the extracted sg13g2_nand4_1 for each edge of A, with
# B, C and D high, at the datasheet point, set against the kit figures that
# the NAND4_X1 datasheet prints. The deck is written here, apart from the
# characteriser's.
proc nand4_delay {edge} {
    global env root scratch
    set folder [file join $scratch nand4_$edge]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    lassign [expr {$edge eq "rise" ? {0 1.2 fall} : {1.2 0 rise}}] from to out
    set ramp [expr {0.0966 / 0.6}]
    set deck [join [list "* sg13g2_nand4_1, A $edge, B C D high" \
        ".lib \"$env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\" mos_tt" \
        ".include \"[file join $root build kitref extracted sg13g2_nand4_1.spice]\"" \
        ".temp 25" ".option method=gear reltol=1e-4" \
        "vvdd vdd 0 1.2" "vvss vss 0 0" "vb b 0 1.2" "vc c 0 1.2" "vd d 0 1.2" \
        "va a 0 pwl(0 $from 1n $from [expr {1 + $ramp}]n $to)" \
        "xdut y a b c d vdd vss sg13g2_nand4_1" "cy y 0 0.0234p" \
        .control "set num_threads=1" "tran 1p 4n" \
        "meas tran tin when v(a)=0.6 $edge=1" "meas tran tout when v(y)=0.6 $out=1" \
        "let delay = tout - tin" "echo \"DELAY \$&delay\"" quit .endc .end] \n]
    set handle [open [file join $folder deck.sp] w]
    puts $handle $deck
    close $handle
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    if {![regexp -line {^DELAY\s+(\S+)\s*$} $log -> delay] || ![string is double -strict $delay]} {
        error "ngspice gave no delay for A $edge:\n$log"
    }
    expr {$delay * 1e12}
}

# The printed kit delay of A to Y for an output edge, with our delay and the ratio
proc printed {edge} {
    set text [text_of [file join $::root doc datasheets NAND4_X1.rst]]
    if {![regexp -line "^A to Y\[^\\n\]*, output $edge +delay \\(ps\\) +(\\S+) +(\\S+) +(\\S+) " $text -> mine theirs ratio]} {
        error "the NAND4_X1 datasheet prints no kit delay of A to Y, output $edge"
    }
    list $mine $theirs $ratio
}

test datasheet-4.1 {the printed kit fall of A to Y is ngspice's within 5 %} -body {
    set simulated [nand4_delay rise]
    set kit [lindex [printed fall] 1]
    expr {abs($kit - $simulated) <= 0.05 * $simulated ? "agree" : "printed $kit ps, ngspice $simulated ps"}
} -result agree

test datasheet-4.2 {the printed kit rise of A to Y is ngspice's within 5 %} -body {
    set simulated [nand4_delay fall]
    set kit [lindex [printed rise] 1]
    expr {abs($kit - $simulated) <= 0.05 * $simulated ? "agree" : "printed $kit ps, ngspice $simulated ps"}
} -result agree

test datasheet-4.3 {each printed delay ratio is the quotient of the printed delays} -body {
    lmap edge {rise fall} {
        lassign [printed $edge] mine theirs ratio
        expr {abs($ratio - $mine / $theirs) <= 0.005 + 1e-9 ? "agree" : "$ratio for $mine / $theirs"}
    }
} -result {agree agree}

test datasheet-4.4 {an energy that rounds to nothing is printed without a sign} -body {
    list [char::fj -0.004] [char::fj -0.006] [char::fj 0.004]
} -result {0.00 -0.01 0.00}

# THE DATASHEET POINT ACROSS THE GRID CHANGE
# The figures at 0.0966 ns and 0.0234 pF from the committed Liberty files,
# as the datasheets and the specify delays read them, against those of the
# 7 x 7 grid
proc before {} {
    set figures {}
    foreach line [split [text_of [file join $::root tests cases char sheet_point_7x7.txt]] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[llength $line] != 6 || ![string is double -strict [lindex $line 2]]} {
            error "sheet_point_7x7.txt: unparsed line: $line"
        }
        lassign $line corner cell rise fall
        dict set figures $corner $cell [dict create cell_rise $rise cell_fall $fall]
    }
    return $figures
}

proc moved {now was} {
    expr {abs($now / $was - 1) <= 0.01 ? "same" : "moved [format %.2f [expr {100 * ($now / $was - 1)}]] %"}
}

test datasheet-5.1 {the datasheet point of INV_X1 and NAND4_X1 moves by 1 % at most, both edges, both corners} -body {
    set results {}
    dict for {corner cells} [before] {
        set library [char::sheet_library [file join $root lib stageslice_$corner.lib]]
        dict for {cell was} $cells {
            set arc [lindex [char::arcs_at [char::sheet_cell $library $cell] $cell 0.0966 0.0234] 0]
            foreach edge {cell_rise cell_fall} {
                lappend results "$corner $cell $edge [moved [dict get $arc $edge] [dict get $was $edge]]"
            }
        }
    }
    join $results \n
} -result {typ_1p20V_25C INV_X1 cell_rise same
typ_1p20V_25C INV_X1 cell_fall same
typ_1p20V_25C NAND4_X1 cell_rise same
typ_1p20V_25C NAND4_X1 cell_fall same
slow_1p08V_125C INV_X1 cell_rise same
slow_1p08V_125C INV_X1 cell_fall same
slow_1p08V_125C NAND4_X1 cell_rise same
slow_1p08V_125C NAND4_X1 cell_fall same}

test datasheet-5.2 {the specify delays of INV_X1 and NAND4_X1 move by 1 % at most, rise then fall} -body {
    set results {}
    dict for {cell was} [dict get [before] typ_1p20V_25C] {
        regexp -line {^\s*\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} [text_of [file join $root verilog $cell.v]] -> rise fall
        lappend results "$cell [moved [expr {1000 * $rise}] [dict get $was cell_rise]] [moved [expr {1000 * $fall}] [dict get $was cell_fall]]"
    }
    join $results \n
} -result {INV_X1 same same
NAND4_X1 same same}

test datasheet-5.3 {a figure 1.1 % off counts as moved, either way} -body {
    list [moved 101.1 100] [moved 98.9 100] [moved 100.9 100]
} -result {{moved 1.10 %} {moved -1.10 %} same}

cleanupTests
