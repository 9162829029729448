package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases template]
source [file join $root tech pin_access.tcl]

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {[info exists env(PYTHON_EXE)]} { set python $env(PYTHON_EXE) } else { set python python3 }
set scratch [makeDirectory template_scratch]

proc magic_run {body} {
    global magicrc scratch
    set script [file join $scratch run.tcl]
    set handle [open $script w]
    puts $handle $body
    puts $handle "quit -noprompt"
    close $handle
    exec magic -dnull -noconsole -rcfile $magicrc $script 2>@1
}

# Rules that Magic's DRC finds in a row cell holding one Via1 landing
proc landing_rules {track shift rail} {
    global root
    set output [magic_run [string map [list @ROOT@ $root @TRACK@ $track @SHIFT@ $shift @RAIL@ $rail] {
        source @ROOT@/tech/draw.tcl
        set template::rail_width @RAIL@
        draw::begin PADTEST 2
        set y [expr {[template::track @TRACK@] + @SHIFT@}]
        lassign [template::landing 0.72 $y] x1 y1 x2 y2
        draw::rect metal1 0.43 $y1 $x2 $y2
        draw::rect v1 0.62 [expr {$y - 0.1}] 0.82 [expr {$y + 0.1}]
        draw::rect metal2 0.62 [expr {$y - 0.36}] 0.82 [expr {$y + 0.36}]
        select top cell
        drc check
        drc catchup
        puts "RULES [drc listall why]"
    }]]
    if {![regexp -line {^RULES (.*)$} $output -> why]} {
        error "Magic gave no DRC result:\n$output"
    }
    set rules {}
    foreach {text boxes} $why {
        regexp {\(([^()]+)\)\s*$} $text -> rule
        lappend rules $rule
    }
    return [lsort -unique $rules]
}

proc band {args} {
    global python root
    exec $python [file join $root tech psd_band.py] {*}$args 2>@1
}

# VIA1 LANDINGS BESIDE THE RAILS
test template-1.1 {landing on track 1 clears the 0.26 um rail} -body {
    landing_rules 1 0 0.26
} -result {}

test template-1.2 {landing 0.01 um nearer the rail breaks M1.b} -body {
    landing_rules 1 -0.01 0.26
} -result {M1.b}

test template-1.3 {landing on track 6 clears the VDD rail} -body {
    landing_rules 6 0 0.26
} -result {}

test template-1.4 {0.31 um rails leave no landing on track 1} -body {
    landing_rules 1 0 0.31
} -result {M1.b}

# PSD BAND IN THE WRITTEN GDS
test template-2.1 {every cell but TAP holds the band} -body {
    set missing {}
    set count 0
    foreach path [lsort [glob -directory [file join $root lef] {[A-Z]*.lef}]] {
        set cell [file rootname [file tail $path]]
        if {$cell eq "TAP"} continue
        incr count
        set lef [pin_access::read_lef [file join $root build lef $cell.lef]]
        set width [dict get $lef $cell width]
        if {[catch {band [file join $root build gds $cell.gds] $cell 0 1.26 $width 3.14} message]} {
            lappend missing $message
        }
    }
    list $count $missing
} -result {14 {}}

test template-2.2 {TAP keeps the band beside its well tie} -body {
    band [file join $root build gds TAP.gds] TAP 0 1.26 0.30 3.14 0.66 1.26 0.96 3.14 0.30 2.30 0.66 3.14
} -match glob -result {*holds pSD over 3 rectangles}

test template-2.3 {a GDS written from the saved .mag has lost the band} -body {
    set gds [file join $scratch reloaded.gds]
    magic_run "cd [file join $root build mag]\nload INV_X1\ngds write $gds"
    band $gds INV_X1 0 1.26 1.44 3.14
} -returnCodes error -match glob -result {*has no pSD*}

test template-2.4 {the band check of a missing GDS fails} -body {
    band [file join $scratch none.gds] INV_X1 0 1.26 1.44 3.14
} -returnCodes error -match glob -result {*cannot read*}

test template-2.5 {the band check of a truncated GDS fails} -body {
    set source [open [file join $root build gds INV_X1.gds] rb]
    set head [read $source 300]
    close $source
    set garbled [file join $scratch garbled.gds]
    set sink [open $garbled wb]
    puts -nonewline $sink $head
    close $sink
    band $garbled INV_X1 0 1.26 1.44 3.14
} -returnCodes error -match glob -result {*cannot read*}

test template-2.6 {the band check of an absent cell fails} -body {
    band [file join $root build gds INV_X1.gds] nokit_inv 0 1.26 1.44 3.14
} -returnCodes error -match glob -result {*has no cell nokit_inv*}

# PIN ACCESS FROM METAL2
test template-3.1 {a landing exactly held, whole or in two rects} -body {
    pin_access::problems [file join $cases landing.lef]
} -result {}

test template-3.2 {a rect 0.005 um short of the landing} -body {
    pin_access::problems [file join $cases narrow.lef]
} -result {PADTEST/EXACT PADTEST/SPLIT}

test template-3.3 {a landing between Metal1 tracks is refused} -body {
    pin_access::problems [file join $cases offtrack.lef]
} -result {PADTEST/EXACT}

test template-3.4 {a garbled RECT line fails} -body {
    pin_access::problems [file join $cases garbled.lef]
} -returnCodes error -match glob -result {*unparsed RECT line}

test template-3.5 {a truncated LEF fails} -body {
    pin_access::problems [file join $cases truncated.lef]
} -returnCodes error -match glob -result {*ends inside MACRO*}

test template-3.6 {a missing LEF fails} -body {
    pin_access::problems [file join $cases none.lef]
} -returnCodes error -match glob -result {*no such file*}

test template-3.7 {every pin of the committed cells has a landing} -body {
    set problems {}
    set paths [lsort [glob -directory [file join $root lef] {[A-Z]*.lef}]]
    foreach path $paths {
        lappend problems {*}[pin_access::problems $path]
    }
    list [llength $paths] $problems
} -result {15 {}}

removeDirectory template_scratch
cleanupTests
