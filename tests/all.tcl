# Runs every tests/*.test file in a tclsh of its own and sums the results.
# Failures of tests named in tests/misses are listed misses, which are
# printed but do not fail the run.

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

set misses [dict create]
set missfile [file join $here misses]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^\s*(\S+)\s+(.+)$} $line -> name reason]} {
            puts stderr "tests/misses: unparsed line: $line"
            exit 2
        }
        dict set misses $name $reason
    }
    close $handle
}

set passed 0
set failed 0
set skipped 0
set missed {}
set broken {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "==== $name"
    if {[catch {exec $tclsh $file 2>@1} output options]} {
        # tcltest exits 0 even with failures, so an error here is a crash
        # unless the summary line made it out.
    }
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {[dict exists $misses $test]} {
            lappend missed $test
        } else {
            incr failed
        }
    }
}

foreach name $broken {
    puts "broken: $name ended without a tcltest summary"
}
foreach test $missed {
    puts "listed miss: $test ([dict get $misses $test])"
}
dict for {test reason} $misses {
    if {$test ni $missed} {
        puts "listed miss passed, remove it from tests/misses: $test"
        incr failed
    }
}
puts "[llength $missed] listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
